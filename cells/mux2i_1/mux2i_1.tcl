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
# The inverter devices (0.42) share the rail contact at x = 0.96 with the
# stacks, so the wider stack diffusion starts 0.075 clear of the inverter gate.
diffusion n 0.355 0.235 3.005 0.655
diffusion n 0.87 0.235 3.005 0.785
diffusion p 0.87 2.255 3.005 3.095
diffusion p 0.355 2.675 3.005 3.095

# gates: inverter, S/sb, A0, A1, sb/S
gate n 0.72 0.235 0.655 0.105 1.6
gate p 0.72 2.675 3.095 1.6 3.225
gate n 1.2 0.235 0.785 0.105 1.225
gate p 1.2 2.255 3.095 1.975 3.225
gate n 1.68 0.235 0.785 0.105 1.6
gate p 1.68 2.255 3.095 1.6 3.225
gate n 2.16 0.235 0.785 0.105 1.6
gate p 2.16 2.255 3.095 1.6 3.225
gate n 2.64 0.235 0.785 0.105 1.125
gate p 2.64 2.255 3.095 1.815 3.225

# rails
contact n 0.96 0.275 0.445
contact p 0.96 2.74 3.055
rect locali 0.875 0 1.045 0.525
rect locali 0.875 2.66 1.045 3.33
contact n 2.88 0.295 0.465
contact p 2.88 2.74 3.035
rect locali 2.795 0 2.965 0.545
rect locali 2.795 2.66 2.965 3.33

# S: inverter gate, bridge to the pull-up gate, pin
poly_cut 0.72 1.385 0.585 1.22 0.855 1.55
rect poly 0.645 1.975 1.275 2.125
# The label stops above the mcon of the S wire, because Magic moves a label
# that covers a via onto the via.
rect locali 0.635 1.21 0.805 2.49
label_port S locali 0.635 1.42 0.805 2.49 signal input

# sb: inverter output, joined along the left edge
contact n 0.48 0.335 0.575
contact p 0.48 2.74 2.995
rect locali 0.395 0.255 0.565 0.865
rect locali 0.155 0.695 1.285 0.865
rect locali 0.155 0.695 0.325 3.075
rect locali 0.155 2.66 0.565 3.075

# sb to the branch 0 pull-down gate
poly_cut 1.2 1.06 1.065 0.895 1.335 1.225
rect locali 1.115 0.695 1.285 1.225

# A0: pad beside its gate, in the gap of the split gate
poly_cut 1.44 1.6 1.305 1.435 1.68 1.765
rect locali 1.355 1.435 1.525 1.765
rect locali 1.115 1.58 1.525 1.765
pin A0 2 1.58 2.49 input

# A1
poly_cut 2.4 1.47 2.16 1.335 2.565 1.605
rect locali 2.315 1.305 2.485 1.765
rect locali 2.315 1.58 2.725 1.765
pin A1 5 1.58 2.49 input

# Y
contact n 1.92 0.335 0.745
contact p 1.92 2.295 2.995
rect locali 1.835 0.255 2.005 3.075
rect locali 1.835 0.47 2.245 1.01
pin Y 4 0.47 1.01 output

# split gate at the right edge: S below, sb above
# The pads sit 0.08 left of the edge track to keep their npc 0.135 from the
# cell edge. Each stub ends flush with its gate poly to avoid a poly notch
# under 0.21 between pad and gate.
poly_cut 3.04 1.06 2.875 0.925 3.205 1.195
rect poly 2.565 0.925 2.875 1.125
rect locali 2.955 0.895 3.125 1.38
poly_cut 3.04 1.885 2.875 1.75 3.205 2.02
rect poly 2.565 1.815 2.875 2.02
rect locali 2.955 1.58 3.125 2.05

# S and sb across the cell
# lef write -hide turns the internal met1 into one bounding box, so both
# wires share the adjacent tracks 1.295 and 1.665 and leave the tracks above
# free for the input pins.
via 0.72 1.295
via 3.04 1.295
rect metal1 0.72 1.225 3.04 1.365
via 0.24 1.665
via 3.04 1.665
rect metal1 0.24 1.595 3.04 1.735

finish {A0 A1 S VGND VNB VPB VPWR Y}
}
