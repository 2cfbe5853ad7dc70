source tech/template.tcl

# a poly contact cut with its poly pad, the pad given as a rectangle
proc template::poly_cut {x y px1 py1 px2 py2} {
    variable cut
    set half [expr {$cut / 2.0}]
    rect poly $px1 $py1 $px2 $py2
    rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

namespace eval template {

begin mux2i_1 7
rails
wells

# diffusion
# The inverter devices (0.42 and 0.55) share the rail contact at x = 0.94
# with the stacks, so the wider stack diffusion starts 0.075 clear of the
# inverter gate.
diffusion n 0.335 0.235 3.045 0.655
diffusion n 0.83 0.235 3.045 0.835
diffusion p 0.83 2.095 3.045 3.095
diffusion p 0.335 2.545 3.045 3.095

# gates: inverter, A0, S/sb, sb/S, A1
# The inverter and data gates sit 0.04 off their tracks, outward from Y,
# to leave 0.21 of poly spacing beside the split gate pads.
gate n 0.68 0.235 0.655 0.105 1.5
gate p 0.68 2.545 3.095 1.5 3.225
gate n 1.16 0.235 0.835 0.105 1.5
gate p 1.16 2.095 3.095 1.5 3.225
gate n 1.68 0.235 0.835 0.105 1.0
gate p 1.68 2.095 3.095 1.78 3.225
gate n 2.16 0.235 0.835 0.105 1.0
gate p 2.16 2.095 3.095 1.78 3.225
gate n 2.68 0.235 0.835 0.105 1.5
gate p 2.68 2.095 3.095 1.5 3.225

# rails
contact n 0.94 0.275 0.445
contact p 0.94 2.74 3.055
rect locali 0.855 0 1.025 0.525
rect locali 0.855 2.66 1.025 3.33
contact n 2.9 0.275 0.445
contact p 2.9 2.74 3.055
rect locali 2.815 0 2.985 0.525
rect locali 2.815 2.66 2.985 3.33

# sb: inverter output, joined along the left edge
contact n 0.46 0.335 0.575
contact p 0.46 2.74 2.995
rect locali 0.155 0.485 0.545 0.655
rect locali 0.155 0.485 0.325 3.075
rect locali 0.155 2.66 0.545 3.075

# S: inverter gate and pin
# The label stops above the mcon of the S wire, because Magic moves a label
# that covers a via onto the via.
poly_cut 0.72 1.125 0.585 0.96 0.855 1.29
rect locali 0.635 0.84 0.805 2.49
label_port S locali 0.635 1.82 0.805 2.49 signal input

# A0
poly_cut 1.1 1.7 0.965 1.535 1.235 1.865
rect locali 1.015 1.535 1.185 1.865
pin A0 2 1.21 2.49 input

# A1
poly_cut 2.74 1.7 2.605 1.535 2.875 1.865
rect locali 2.655 1.535 2.825 1.865
pin A1 5 1.535 2.49 input

# split gate pads: sb below and S above on the left, S below and sb above
# on the right
poly_cut 1.58 1.115 1.445 0.95 1.755 1.28
rect locali 1.495 0.95 1.665 1.28
poly_cut 1.58 1.665 1.445 1.5 1.755 1.83
rect locali 1.495 1.5 1.665 1.83
poly_cut 2.26 1.115 2.085 0.95 2.395 1.28
rect locali 2.175 0.95 2.345 1.28
poly_cut 2.26 1.665 2.085 1.5 2.395 1.83
rect locali 2.175 1.5 2.345 1.83

# Y: one li1 strip through the contact column, pin over the p stack
contact n 1.92 0.335 0.755
contact p 1.92 2.175 2.995
rect locali 1.835 0.255 2.005 3.075
rect locali 1.835 2.32 2.245 2.86
pin Y 4 2.32 2.86 output

# S wire: pin to the upper left pad, then down past Y to the lower right pad
via 0.72 1.665
wire metal1 0.72 1.665 1.92 1.665 0.14
via 1.58 1.665 y
wire metal1 1.92 1.665 1.92 1.115 0.14
wire metal1 1.92 1.115 2.26 1.115 0.14
via 2.26 1.115 y

# sb wire: along the bottom, then up the right side to the upper right pad
via 0.46 0.555
wire metal1 0.46 0.555 2.6 0.555 0.14
wire metal1 1.58 0.555 1.58 1.115 0.14
via 1.58 1.115 y
wire metal1 2.6 0.555 2.6 1.665 0.14
wire metal1 2.6 1.665 2.26 1.665 0.14
via 2.26 1.665 y

finish {A0 A1 S VGND VNB VPB VPWR Y}
}
