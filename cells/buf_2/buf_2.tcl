source tech/template.tcl
namespace eval template {

begin buf_2 5
rails
wells

# input inverter: n under the second gate, p under the first two;
# output stage: two fingers of equal pull-up and pull-down
diffusion n 0.595 0.30 2.26 0.72
diffusion p 0.14 2.29 1.325 3.09
diffusion p 1.11 1.84 2.26 3.09
gate p 0.48 2.29 3.09 1.345 3.22
gate n 0.96 0.30 0.72 0.17 1.4
gate p 0.96 2.29 3.09 1.4 3.22
foreach x {1.44 1.92} {
    gate n $x 0.30 0.72 0.17 1.4
    gate p $x 1.84 3.09 1.4 3.22
}

# sources to the rails; those under the bars stop short of them
tie p 0.265 2.35 2.98
tie n 1.2 0.36 0.66
tie p 1.2 2.35 2.98
tie n 2.135 0.36 0.66
tie p 2.135 2.26 2.98

# xb: drains at the second track, round by the third to the output gates
contact n 0.72 0.36 0.66
contact p 0.72 2.35 2.98
rect locali 0.635 0.91 1.285 1.08
rect locali 1.115 0.91 1.285 2.01
rect locali 0.635 1.84 1.285 2.01
rect locali 0.635 1.84 0.805 3.06
rect locali 0.635 0.28 0.805 1.08
rect locali 1.115 1.315 1.765 1.645
poly_contact 1.68 1.48 x y

# X: drains at the fourth track, round by the fifth
contact n 1.68 0.36 0.66
contact p 1.68 1.90 2.98
rect locali 1.595 0.28 1.765 1.08
rect locali 1.595 0.91 2.245 1.08
rect locali 2.075 0.91 2.245 2.01
rect locali 1.595 1.84 2.245 2.01
pin X 3 1.82 3.06 output

# input between the first two gates
poly_contact 0.72 1.48 x y
pin A 1 1.25 1.67 input

finish {A VGND VNB VPB VPWR X}
}
