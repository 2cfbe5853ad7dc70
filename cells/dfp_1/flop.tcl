source tech/template.tcl

namespace eval template {

# a met1 strap at x through mcons at the given heights
proc strap {x ys} {
    variable cut
    set half [expr {$cut / 2.0}]
    set ys [lsort -real $ys]
    foreach y $ys {
        rect viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    rect metal1 [expr {$x - $half - 0.03}] [expr {[lindex $ys 0] - $half - 0.06}] \
        [expr {$x + $half + 0.03}] [expr {[lindex $ys end] + $half + 0.06}]
}

# The rising and falling cells differ only at the clock inverter. The wire
# on track t1 takes the inverter drain in dfp_1 and the pin in dfn_1, and the
# wire on track tc the other way round.
proc flop {name pin} {
    set falling [expr {$pin eq "CLK_N"}]

    # rows: n diffusion from nb, p diffusion down from pt
    set nb 0.235
    set nt 0.655
    set nw 0.885
    set pt 3.0
    set pn 2.58
    set pm 2.35
    set pw 2.0

    # The clock inverter's p device, and in dfp_1 its n device, sit next to
    # the gap between the rows, which keeps the clock gate and drain short.
    set ni 0.9
    set pi 2.42

    # li1 tracks across the gap between the rows
    set t1 0.93
    set t2 1.27
    set t3 1.61
    set tc 1.665
    set t4 2.015
    set t5 2.26

    # gates: output inverter | slave inverter, slave keeper, slave pass gate,
    # master inverter, master keeper, master pass gate, D inverter, clock inverter
    lassign {0.475 1.425 1.955 2.315 2.84 3.315 3.79 4.15 4.63 5.105 5.765} \
        g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11

    # diffusion nodes between them
    set nq [expr {$g1 - 0.215}]
    set n1 [expr {$g1 + 0.215}]
    set nsb [expr {$g2 - 0.215}]
    set n2 [expr {$g2 + 0.215}]
    set ns [expr {($g4 + $g5) / 2.0}]
    set nmb [expr {$g5 + 0.215}]
    set n6 [expr {$g6 + 0.24}]
    set nm [expr {($g8 + $g9) / 2.0}]
    set ndb [expr {$g10 - 0.24}]
    set n10 [expr {$g10 + 0.24}]
    set nclk [expr {$g11 + 0.215}]
    set left [expr {$nq - 0.125}]
    set right [expr {$nclk + 0.125}]

    begin $name 13
    rails
    wells

    # diffusion
    # Widths step 0.25 from the wide gate, as poly.7 asks, and at least 0.075
    # from the narrow one.
    diffusion n $left $nb [expr {$n1 + 0.125}] $nw
    diffusion n [expr {$nsb - 0.125}] $nb [expr {$g6 - 0.325}] $nt
    diffusion n [expr {$g6 - 0.325}] $nb [expr {$g6 + 0.325}] $nw
    if {$falling} {
        diffusion n [expr {$g6 + 0.325}] $nb $right $nt
    } else {
        diffusion n [expr {$g6 + 0.325}] $nb [expr {$g11 - 0.15}] $nt
        diffusion n [expr {$g10 + 0.15}] $nt [expr {$g11 - 0.15}] $ni
        diffusion n [expr {$g10 + 0.15}] $ni $right 1.32
    }
    diffusion p $left $pw [expr {$n1 + 0.125}] $pt
    diffusion p [expr {$nsb - 0.125}] $pw [expr {$g3 - 0.15}] $pt
    diffusion p [expr {$g3 - 0.15}] $pn [expr {$g6 - 0.325}] $pt
    diffusion p [expr {$g6 - 0.325}] $pw [expr {$g6 + 0.325}] $pt
    diffusion p [expr {$g6 + 0.325}] $pn [expr {$g9 + 0.15}] $pt
    diffusion p [expr {$g9 + 0.15}] $pm [expr {$g11 - 0.15}] $pt
    diffusion p [expr {$g11 - 0.325}] $pw $right $pi

    # gates shared by both rows
    foreach {x n p} [list $g1 $nw $pw $g2 $nt $pw $g6 $nw $pw $g10 $nt $pm] {
        gate n $x $nb $n 0.105 $p
        gate p $x $p $pt $p 3.13
    }
    if {$falling} {
        gate n $g11 $nb $nt 0.105 $pw
    } else {
        gate n $g11 $ni 1.32 [expr {$ni - 0.13}] $pw
    }
    gate p $g11 $pw $pi $pw [expr {$pi + 0.13}]
    foreach x [list $g3 $g7] {
        gate n $x $nb $nt 0.105 $pn
        gate p $x $pn $pt $pn 3.225
    }

    # split gates, with the two jogs that join a keeper gate to a pass gate
    gate n $g4 $nb $nt 0.105 2.19
    gate p $g4 $pn $pt 2.45 3.225
    gate n $g5 $nb $nt 0.105 $tc
    gate p $g5 $pn $pt 2.04 3.13
    rect poly [expr {$g4 - 0.075}] 2.04 [expr {$g5 + 0.075}] 2.19
    gate n $g8 $nb $nt 0.105 1.455
    gate p $g8 $pn $pt $t5 3.225
    gate n $g9 $nb $nt 0.105 $t1
    gate p $g9 $pn $pt 1.305 3.13
    rect poly [expr {$g8 - 0.075}] 1.305 [expr {$g9 + 0.075}] 1.455
    rect poly [expr {$g9 - 0.135}] 1.305 [expr {$g9 + 0.135}] 1.5

    # sb and mb reach the p keeper gates over the top of the p row
    rect poly [expr {$g3 - 0.075}] 3.075 [expr {$g4 + 0.075}] 3.225
    rect poly [expr {$g7 - 0.075}] 3.075 [expr {$g8 + 0.075}] 3.225

    # rails
    tie n $n1 0.295 0.825
    tie p $n1 2.06 2.94
    tie n $n2 0.295 0.595
    tie p $n2 2.06 2.94
    tie n $n6 0.295 0.595
    tie p $n6 2.625 2.94
    tie n $n10 0.295 0.59
    tie p $n10 2.74 2.94

    # Q: the pin is the strap between the output drains
    contact n $nq 0.335 0.825
    contact p $nq 2.06 2.94
    rect locali [expr {$nq - 0.105}] 0.255 [expr {$nq + 0.085}] 3.02
    label_port Q locali [expr {$nq - 0.105}] 1.2 [expr {$nq + 0.065}] 1.8 signal output

    # sb
    # The output gate's pad sits right of the gate, clear of the Q strap.
    set x [expr {$g1 + 0.125}]
    rect poly [expr {$x - 0.135}] [expr {$t3 - 0.165}] [expr {$x + 0.135}] [expr {$t3 + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$t3 - 0.085}] [expr {$x + 0.085}] [expr {$t3 + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$t3 - 0.165}] [expr {$x + 0.085}] [expr {$t3 + 0.165}]
    contact n $nsb 0.335 0.595
    contact p $nsb 2.06 2.94
    poly_contact [expr {$g3 - 0.085}] $t3 y x
    rect locali [expr {$x - 0.085}] [expr {$t3 - 0.085}] $g3 [expr {$t3 + 0.085}]
    strap $nsb [list 0.53 $t3 2.8]

    # s
    contact n $ns 0.335 0.595
    contact p $ns 2.64 2.94
    poly_contact [expr {$g2 - 0.035}] $t2 y x
    rect locali [expr {$g2 - 0.2}] [expr {$t2 - 0.085}] [expr {$ns + 0.085}] [expr {$t2 + 0.085}]
    strap $ns [list 0.53 $t2 2.8]

    # mb: the p drain reaches down to the keeper pad
    contact n $nmb 0.335 0.595
    contact p $nmb 2.64 2.94
    poly_contact [expr {$g8 + 0.06}] $t5 y x
    rect locali [expr {$nmb - 0.085}] [expr {$t5 - 0.085}] [expr {$nmb + 0.085}] 2.94
    rect locali [expr {$nmb - 0.085}] [expr {$t5 - 0.085}] [expr {$g8 + 0.225}] [expr {$t5 + 0.085}]
    strap $nmb {0.53 2.8}

    # m
    contact n $nm 0.335 0.595
    contact p $nm 2.64 2.94
    poly_contact $g6 $t2 y x
    rect locali [expr {$g6 - 0.165}] [expr {$t2 - 0.085}] [expr {$nm + 0.085}] [expr {$t2 + 0.085}]
    strap $nm [list 0.53 $t2 2.8]

    # db
    contact n $ndb 0.335 0.595
    contact p $ndb 2.64 2.94
    strap $ndb {0.53 2.8}

    # D, with its pin above the clock pin
    set pinx [track 11]
    poly_contact [expr {$g10 + 0.015}] $t4 y x
    rect locali [expr {$g10 - 0.15}] [expr {$t4 - 0.085}] [expr {$pinx + 0.085}] [expr {$t4 + 0.085}]
    pin D 11 [expr {$t4 - 0.085}] [expr {[met1_track 6] + 0.085}] input

    # clock wires
    # t1 takes the slave keeper and the master n pass gate, tc the slave n
    # pass gate and the master p pass gate.
    poly_contact [expr {$g4 + 0.075}] $t1 y x
    poly_contact $g9 $t1 y x
    poly_contact $g5 $tc y x
    poly_contact $g9 $tc y x
    contact p $nclk 2.06 [expr {$pi - 0.06}]
    if {$falling} {
        poly_contact $g11 $t1 y x
        contact n $nclk 0.335 0.595
        rect locali [expr {$g4 - 0.09}] [expr {$t1 - 0.085}] [expr {$g11 + 0.165}] [expr {$t1 + 0.085}]
        rect locali [expr {$g5 - 0.165}] [expr {$tc - 0.085}] [expr {$nclk + 0.085}] [expr {$tc + 0.085}]
        rect locali [expr {$nclk - 0.085}] [expr {$tc - 0.085}] [expr {$nclk + 0.085}] [expr {$pi + 0.02}]
        strap $nclk [list 0.53 $tc]
        pin CLK_N 11 [expr {[met1_track 2] - 0.085}] [expr {[met1_track 3] + 0.085}] input
    } else {
        poly_contact [expr {$g11 + 0.02}] $tc y x
        contact n $nclk [expr {$ni + 0.06}] 1.26
        rect locali [expr {$g4 - 0.09}] [expr {$t1 - 0.085}] [expr {$nclk + 0.085}] [expr {$t1 + 0.085}]
        rect locali [expr {$g5 - 0.165}] [expr {$tc - 0.085}] [expr {$g11 + 0.195}] [expr {$tc + 0.085}]
        strap $nclk [list [expr {($ni + 1.32) / 2}] [expr {$pi - 0.21}]]
        pin CLK 11 [expr {[met1_track 3] - 0.085}] [expr {[met1_track 4] + 0.085}] input
    }

    finish [list D $pin VGND VNB VPB VPWR Q]
}

}
