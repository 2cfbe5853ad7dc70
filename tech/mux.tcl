source tech/template.tcl

# a poly contact cut with its poly pad, the pad given as a rectangle
proc template::poly_cut {x y px1 py1 px2 py2} {
    variable cut
    set half [expr {$cut / 2.0}]
    rect poly $px1 $py1 $px2 $py2
    rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

namespace eval template {

# widths: inverter, select stacks, data devices
# The left data column (n A1, p A0) holds both its pads above the S strap,
# so its two widths add up to 1.785 at most. The right one (p A1, n A0) puts
# its pads on either side of the gate, and with the A0 pad held clear of the
# edge its two widths add up to 1.78 at most.
set inverter_n 0.42
set inverter_p 0.42
set select_n 0.42
set select_p 0.74
set left_n 0.68
set left_p 1.1
set data_n 0.72
set data_p 1.06

}

# the gated inverters and select inverter of mux2i_1 and mux2_1, from the left
# edge to the rail contacts at x 3.38; the mux output is the li1 strip at x 2.16.
# Returns the diffusion edges and the A0 pad height that a cell drawn on to
# the right must keep to.
proc template::gated_mux {name sites} {
    foreach width {inverter_n inverter_p select_n select_p left_n left_p data_n data_p} {
        variable $width
    }

    set n_bottom 0.235
    set p_top 3.095
    set n_select [expr {$n_bottom + $select_n}]
    set n_data [expr {$n_bottom + $data_n}]
    set p_select [expr {$p_top - $select_p}]
    set p_data [expr {$p_top - $data_p}]
    set n_left [expr {$n_bottom + $left_n}]
    set p_left [expr {$p_top - $left_p}]
    set strap [expr {$n_left - 0.065}]
    set a1_left [expr {$n_left + 0.275}]
    set a0_left [expr {$a1_left + 0.48}]
    set a0_y [expr {$n_data + 0.275}]
    set a1_y [expr {$p_data - 0.32}]
    set sb_y [expr {$p_select - 0.32}]

    begin $name $sites
    rails
    wells

    # diffusion
    # The select gates run straight through both rows, so each data column holds
    # A0 and A1 (p A0 / n A1 on the left, p A1 / n A0 on the right). The stacks
    # step in width between a data gate and a select gate, the right p step far
    # enough over for the sb pad to keep 0.235 from the wide diffusion.
    diffusion n 0.335 $n_bottom 0.83 [expr {$n_bottom + $inverter_n}]
    diffusion n 0.83 $n_bottom 1.54 $n_left
    diffusion n 1.54 $n_bottom 2.77 $n_select
    diffusion n 2.77 $n_bottom 3.525 $n_data
    diffusion p 0.335 [expr {$p_top - $inverter_p}] 0.83 $p_top
    diffusion p 0.83 $p_left 1.54 $p_top
    diffusion p 1.54 $p_select 2.82 $p_top
    diffusion p 2.82 $p_data 3.525 $p_top

    # gates: inverter, p A0 / n A1, S, sb, p A1 / n A0
    gate n 0.68 $n_bottom [expr {$n_bottom + $inverter_n}] 0.105 1.5
    gate p 0.68 [expr {$p_top - $inverter_p}] $p_top 1.5 3.225
    gate n 1.16 $n_bottom $n_left 0.105 $a1_left
    gate p 1.16 $p_left $p_top $a0_left 3.225
    gate n 1.92 $n_bottom $n_select 0.105 1.5
    gate p 1.92 $p_select $p_top 1.5 3.225
    gate n 2.38 $n_bottom $n_select 0.105 1.5
    gate p 2.38 $p_select $p_top 1.5 3.225
    gate n 3.16 $n_bottom $n_data 0.105 [expr {$a0_y + 0.015}]
    gate p 3.16 $p_data $p_top [expr {$a1_y - 0.015}] 3.225

    # rails
    contact n 0.94 0.275 0.445
    contact p 0.94 2.74 3.055
    rect locali 0.855 0 1.025 0.525
    rect locali 0.855 2.66 1.025 3.33
    contact n 3.38 0.275 0.445
    contact p 3.38 2.74 3.055
    rect locali 3.295 0 3.465 0.525
    rect locali 3.295 2.66 3.465 3.33

    # sb: inverter output, joined along the left edge
    # Both bars are kept low and short: the S pad sits above the bottom one, and
    # the top one near the VPWR rail costs select energy.
    contact n 0.46 0.335 0.515
    contact p 0.46 [expr {max(2.74, $p_top - $inverter_p + 0.08)}] 2.995
    rect locali 0.155 0.425 0.545 0.595
    rect locali 0.155 0.425 0.325 2.83
    rect locali 0.155 2.66 0.545 2.83

    # S: pin on the inverter gate, li1 strap over the left n diffusion to the S gate
    poly_cut 0.63 1.19 0.495 1.025 0.765 1.355
    poly_cut 1.82 1.01 1.685 0.845 1.995 1.175
    rect locali 0.545 1.025 0.715 1.355
    rect locali 0.635 [expr {$strap - 0.085}] 1.905 [expr {$strap + 0.085}]
    rect locali 1.735 [expr {$strap - 0.085}] 1.905 1.175
    pin S 1 0.765 1.38 input

    # left data pads: A1 with its via, A0 above
    poly_cut 1.14 $a1_left 0.975 [expr {$a1_left - 0.135}] 1.305 [expr {$a1_left + 0.135}]
    rect locali 0.975 [expr {$a1_left - 0.085}] 1.305 [expr {$a1_left + 0.085}]
    poly_cut 1.14 $a0_left 0.975 [expr {$a0_left - 0.135}] 1.305 [expr {$a0_left + 0.135}]
    rect locali 0.975 [expr {$a0_left - 0.105}] 1.705 [expr {$a0_left + 0.085}]
    pin A0 2 [expr {$a0_left - 0.105}] 2.12 input

    # right data pads: A0 to the right of the gate, A1 to the left and above
    # The A0 pad is wide rather than tall, so that it keeps the poly spacing to
    # the A1 pad with its npc 0.27 inside the edge.
    poly_cut 3.385 $a0_y 3.22 [expr {$a0_y - 0.135}] 3.55 [expr {$a0_y + 0.135}]
    rect locali 3.3 [expr {$a0_y - 0.165}] 3.605 [expr {$a0_y + 0.165}]
    poly_cut 2.98 $a1_y 2.845 [expr {$a1_y - 0.165}] 3.115 [expr {$a1_y + 0.165}]
    rect locali 2.815 [expr {$a1_y - 0.085}] 3.145 [expr {$a1_y + 0.085}]
    pin A1 6 [expr {$a1_y - 0.085}] 2.49 input

    # sb gate pad, li1 up to the sb wire
    poly_cut 2.5 $sb_y 2.365 [expr {$sb_y - 0.165}] 2.635 [expr {$sb_y + 0.165}]
    rect locali 2.415 [expr {$sb_y - 0.165}] 2.585 2.49

    # output: one li1 strip through the contact column
    contact n 2.16 0.335 [expr {$n_select - 0.08}]
    contact p 2.16 [expr {$p_select + 0.08}] 2.995
    rect locali 2.075 0.255 2.245 3.075

    # A1 wire from the left pad, up to the right pad left of the A0 pad
    via 1.14 $a1_left y
    wire metal1 1.14 $a1_left 2.98 $a1_left 0.14
    via 2.98 $a1_left y
    rect locali 2.895 [expr {$a1_left - 0.085}] 3.065 [expr {$a1_y + 0.085}]

    # A0 wire level with the left pad, down the right edge
    via 1.62 $a0_left y
    wire metal1 1.62 $a0_left 3.52 $a0_left 0.14
    wire metal1 3.52 $a0_left 3.52 $a0_y 0.14
    via 3.52 $a0_y y

    # sb wire over the p stacks, clear of the VPWR rail
    via 0.24 2.405
    wire metal1 0.24 2.405 2.5 2.405 0.14
    via 2.5 2.405

    return [dict create n_bottom $n_bottom p_top $p_top n_data $n_data p_data $p_data a0_y $a0_y]
}
