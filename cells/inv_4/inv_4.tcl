source tech/template.tcl
namespace eval template {

begin inv_4 5
rails
wells

# four fingers of inv_1's devices, sources shared
diffusion n 0.14 0.36 2.26 1.01
diffusion p 0.14 2.08 2.26 3.08
foreach x {0.48 0.96 1.44 1.92} {
    gate n $x 0.36 1.01 0.23 1.7
    gate p $x 2.08 3.08 1.7 3.21
}
rect poly 0.405 1.605 1.995 1.875

# sources to the rails; the middle p source stops short of the input pin
tie n 0.265 0.42 0.95
tie n 1.2 0.42 0.95
tie n 2.135 0.42 0.95
tie p 0.265 2.16 2.98
tie p 1.2 2.40 2.98
tie p 2.135 2.16 2.98

# output: both drain columns, joined under the input
foreach x {0.72 1.68} {
    contact n $x 0.42 0.95
    contact p $x 2.16 2.98
}
pin Y 1 0.34 3.06 output
rect locali 1.595 0.34 1.765 3.06
rect locali 0.635 1.20 1.765 1.37

# input between the middle gates
poly_contact 1.2 1.74 x y
pin A 2 1.575 2.15 input

finish {A VGND VNB VPB VPWR Y}
}
