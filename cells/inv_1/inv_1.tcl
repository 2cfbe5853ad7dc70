source tech/template.tcl
namespace eval template {

begin inv_1 3
rails
wells

# devices
diffusion n 0.355 0.36 1.085 1.01
diffusion p 0.355 2.06 1.085 3.06
gate n 0.72 0.36 1.01 0.23 1.5
gate p 0.72 2.06 3.06 1.4 3.19

# sources to the rails
tie n 0.48 0.42 0.95
tie p 0.48 2.12 2.98

# output
contact n 0.96 0.42 0.95
contact p 0.96 2.12 2.98
rect locali 0.875 0.34 1.285 1.03
rect locali 0.875 2.04 1.285 3.06
pin Y 2 0.34 3.06 output

# input
poly_contact 0.72 1.4
pin A 1 1.2 1.76 input

finish {A VGND VNB VPB VPWR Y}
}
