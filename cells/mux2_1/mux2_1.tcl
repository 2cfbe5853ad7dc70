source tech/mux.tcl

namespace eval template {
gated_mux mux2_1 9

# output inverter, sharing the rail contacts at x 3.38
# Its gate stands 0.21 clear of the A0 pad. The p diffusion right of the A1
# gate is cut back to the inverter's width, to keep 0.235 from the xb cut.
diffusion n 3.525 0.235 3.6 0.955
diffusion n 3.6 0.235 4.175 0.885
erase_rect pdiff 3.31 2.035 3.525 2.095
diffusion p 3.31 2.095 4.175 3.095
gate n 3.835 0.235 0.885 0.105 1.7
gate p 3.835 2.095 3.095 1.7 3.225

# xb: the mux column up to a pad left of the inverter gate
rect locali 2.075 0.255 2.245 3.075
poly_cut 3.70 1.73 3.535 1.595 3.865 1.865
rect locali 3.615 1.565 3.785 2.085
via 2.16 2.0
wire metal1 2.16 2.0 3.70 2.0 0.14
via 3.70 2.0

# X
contact n 4.05 0.335 0.805
contact p 4.05 2.175 2.995
pin X 8 0.255 3.075 output

finish {A0 A1 S VGND VNB VPB VPWR X}
}
