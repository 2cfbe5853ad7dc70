source tech/mux.tcl

namespace eval template {
set mux [gated_mux mux2_1 9]
dict with mux {}
set out_n 0.65
set out_p 1.00
set n_out [expr {$n_bottom + $out_n}]
set p_out [expr {$p_top - $out_p}]

# output inverter, sharing the rail contacts at x 3.38
# Its gate stands 0.21 clear of the A0 pad. The p diffusion right of the A1
# gate keeps the data width to x 3.525, 0.29 past the gate, and its corner
# there is 0.238 from the xb cut.
diffusion n 3.525 $n_bottom 3.6 $n_data
diffusion n 3.6 $n_bottom 4.175 $n_out
diffusion p 3.31 $p_out 4.175 $p_top
gate n 3.835 $n_bottom $n_out 0.105 1.7
gate p 3.835 $p_out $p_top 1.7 3.225

# xb: from the mux strip to a pad left of the inverter gate, 0.23 above the A0 pad
set xb_y [expr {$a0_y + 0.5}]
poly_cut 3.70 $xb_y 3.535 [expr {$xb_y - 0.135}] 3.865 [expr {$xb_y + 0.135}]
rect locali 3.615 [expr {$xb_y - 0.165}] 3.785 2.085
via 2.16 2.0
wire metal1 2.16 2.0 3.70 2.0 0.14
via 3.70 2.0

# X
contact n 4.05 0.335 [expr {$n_out - 0.08}]
contact p 4.05 [expr {$p_out + 0.08}] 2.995
pin X 8 0.255 3.075 output

finish {A0 A1 S VGND VNB VPB VPWR X}
}
