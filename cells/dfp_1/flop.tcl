source tech/template.tcl

namespace eval template {

# a poly pad at x y: poly 0.05 beyond the cut across, 0.08 along y; li1 0.08 beyond it along x
proc pad {x y} {
    variable cut
    set half [expr {$cut / 2.0}]
    rect poly [expr {$x - $half - 0.05}] [expr {$y - $half - 0.08}] [expr {$x + $half + 0.05}] [expr {$y + $half + 0.08}]
    rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect locali [expr {$x - $half - 0.08}] [expr {$y - $half}] [expr {$x + $half + 0.08}] [expr {$y + $half}]
}

# a met1 strap at x through mcons at each y, the lowest and highest first and last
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

# a diffusion contact tied to a rail: kind n (VGND) or p (VPWR)
proc tie {kind x y1 y2} {
    contact $kind $x $y1 $y2
    if {$kind eq "n"} {
        rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    } else {
        rect locali [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] 3.33
    }
}

# The two edges differ only at the clock inverter: the wire on track t1
# takes the inverter drain in dfp_1 and the pin in dfn_1, the wire on track
# tc the other way round.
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

    # li1 tracks across the gap between the rows
    set t1 0.93
    set t2 1.27
    set t3 1.61
    set tc 1.665
    set t4 2.015
    set t5 2.26

    # gates: output inverter | slave inverter, slave keeper, slave gate,
    # master inverter, master keeper, master gate, D inverter, clock inverter
    lassign {0.475 1.605 2.135 2.495 3.025 3.5 3.975 4.335 4.815 5.29 5.765} \
        g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11
    # diffusion nodes between them
    lassign {0.26 0.69 1.39 1.82 2.76 3.24 3.74 4.575 5.05 5.52 5.98} \
        nq n1 nsb n2 ns nmb n6 nm ndb n10 nclk

    begin $name 13
    rails
    wells

    # diffusion
    # Widths step 0.25 from the wide gate, as poly.7 asks, and 0.075 from the narrow one.
    diffusion n 0.135 $nb 0.815 $nw
    diffusion n 1.265 $nb 3.175 $nt
    diffusion n 3.175 $nb 3.825 $nw
    diffusion n 3.825 $nb 6.105 $nt
    diffusion p 0.135 $pw 0.815 $pt
    diffusion p 1.265 $pw 1.985 $pt
    diffusion p 1.985 $pn 3.175 $pt
    diffusion p 3.175 $pw 3.825 $pt
    diffusion p 3.825 $pn 4.965 $pt
    diffusion p 4.965 $pm 5.615 $pt
    diffusion p 5.615 $pn 6.105 $pt

    # gates shared by both rows
    foreach {x n p} [list $g1 $nw $pw $g2 $nt $pw $g6 $nw $pw $g10 $nt $pm $g11 $nt $pn] {
        gate n $x $nb $n 0.105 $p
        gate p $x $p $pt $p 3.13
    }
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
    foreach x [list $n1 $n2] {
        tie n $x 0.295 [expr {$x == $n1 ? 0.825 : 0.595}]
        tie p $x 2.06 2.94
    }
    tie n $n6 0.295 0.595
    tie p $n6 2.625 2.94
    tie n $n10 0.295 0.595
    tie p $n10 2.74 2.94

    # Q: the pin is the strap between the output drains
    contact n $nq 0.335 0.825
    contact p $nq 2.06 2.94
    rect locali 0.155 0.255 0.345 3.02
    label_port Q locali 0.155 1.2 0.325 1.8 signal output

    # sb: pads on the output gate and on the slave keeper, strap at the slave inverter drain
    contact n $nsb 0.335 0.595
    contact p $nsb 2.06 2.94
    rect poly 0.465 1.445 0.735 1.775
    rect polycont 0.515 1.525 0.685 1.695
    rect locali 0.515 1.445 0.685 1.775
    pad 2.05 $t3
    rect locali 0.515 [expr {$t3 - 0.085}] 2.135 [expr {$t3 + 0.085}]
    strap $nsb [list 0.53 $t3 2.8]

    # s: slave inverter gate to the pass gate and keeper drains
    contact n $ns 0.335 0.595
    contact p $ns 2.64 2.94
    pad 1.57 $t2
    rect locali 1.405 [expr {$t2 - 0.085}] [expr {$ns + 0.085}] [expr {$t2 + 0.085}]
    strap $ns [list 0.53 $t2 2.8]

    # mb: the p drain reaches down to the keeper pad
    contact n $nmb 0.335 0.595
    contact p $nmb 2.64 2.94
    pad 4.395 $t5
    rect locali [expr {$nmb - 0.085}] [expr {$t5 - 0.085}] [expr {$nmb + 0.085}] 2.94
    rect locali [expr {$nmb - 0.085}] [expr {$t5 - 0.085}] 4.56 [expr {$t5 + 0.085}]
    strap $nmb {0.53 2.8}

    # m: master inverter gate to the pass gate and keeper drains
    contact n $nm 0.335 0.595
    contact p $nm 2.64 2.94
    pad $g6 $t2
    rect locali [expr {$g6 - 0.165}] [expr {$t2 - 0.085}] [expr {$nm + 0.085}] [expr {$t2 + 0.085}]
    strap $nm [list 0.53 $t2 2.8]

    # db
    contact n $ndb 0.335 0.595
    contact p $ndb 2.64 2.94
    strap $ndb {0.53 2.8}

    # D: pad, wire to the pin above the clock pin
    pad 5.305 $t4
    rect locali 5.14 [expr {$t4 - 0.085}] [expr {$n10 + 0.085}] [expr {$t4 + 0.085}]
    pin D 11 [expr {$t4 - 0.085}] 2.49 input

    # clock wires: t1 on the n pass gate side, tc on the other
    # pads: keeper of the slave, n pass gate of the master; n pass gate of
    # the slave, p pass gate of the master
    pad 2.57 $t1
    pad $g9 $t1
    pad $g5 $tc
    pad $g9 $tc
    contact n $nclk 0.335 0.595
    contact p $nclk 2.64 2.94
    if {$falling} {
        # CLK_N drives the inverter gate and the t1 wire, clk the tc wire
        pad $g11 $t1
        rect locali 2.405 [expr {$t1 - 0.085}] [expr {$g11 + 0.165}] [expr {$t1 + 0.085}]
        rect locali [expr {$g5 - 0.165}] [expr {$tc - 0.085}] [expr {$nclk + 0.085}] [expr {$tc + 0.085}]
        strap $nclk [list 0.53 $tc 2.8]
        pin CLK_N 11 [expr {$t1 - 0.085}] 1.38 input
    } else {
        # CLK drives the inverter gate and the tc wire, clkn the t1 wire
        pad 5.795 $tc
        rect locali 2.405 [expr {$t1 - 0.085}] [expr {$nclk + 0.085}] [expr {$t1 + 0.085}]
        rect locali [expr {$nclk - 0.085}] 0.255 [expr {$nclk + 0.085}] [expr {$t1 + 0.085}]
        rect locali [expr {$g5 - 0.165}] [expr {$tc - 0.085}] 5.96 [expr {$tc + 0.085}]
        strap $nclk {0.53 2.8}
        pin CLK 11 1.21 [expr {$tc + 0.085}] input
    }

    finish [list D $pin VGND VNB VPB VPWR Q]
}

}
