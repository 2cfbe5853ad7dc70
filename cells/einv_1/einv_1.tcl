source tech/template.tcl

namespace eval template {
    begin einv_1 5
    rails
    wells

    # diffusion: enable inverter on the left, stack on the right
    diffusion n 0.355 0.36 0.875 0.78
    diffusion n 0.875 0.36 2.045 1.01
    diffusion p 0.355 2.0 0.875 2.42
    diffusion p 0.875 2.0 2.045 3.0

    # TE inverter gate, joined to the stack's n gate below the gap
    gate n 0.72 0.36 0.78 0.23 1.45
    gate p 0.72 2.0 2.42 1.085 2.55
    gate n 1.2 0.36 1.01 0.23 1.285
    rect poly 0.72 1.135 1.275 1.285

    # stack p gate, driven by teb
    gate p 1.2 2.0 3.0 1.515 3.13

    # data gate
    gate n 1.68 0.36 1.01 0.23 2.0
    gate p 1.68 2.0 3.0 1.5 3.13

    # teb: inverter drains to the stack p gate
    contact n 0.48 0.42 0.59
    contact p 0.48 2.125 2.295
    rect locali 0.215 0.34 0.565 0.67
    rect locali 0.215 0.34 0.385 2.375
    rect locali 0.215 2.045 0.565 2.375
    rect locali 0.215 1.595 1.365 1.765
    rect poly 1.065 1.515 1.335 1.845
    rect polycont 1.115 1.595 1.285 1.765

    # rails
    tie n 0.96 0.42 0.59
    tie p 0.96 2.06 2.36

    # output
    contact n 1.92 0.42 0.59
    contact p 1.92 2.06 2.94
    rect locali 1.835 0.34 2.245 0.67
    rect locali 1.835 1.98 2.245 3.02
    pin Z 4 0.34 3.02 output

    # inputs
    poly_contact 0.72 1.285 y x
    pin TE 1 0.84 1.37 input
    poly_contact 1.68 1.3 y
    pin A 3 0.84 1.76 input

    finish {A TE VGND VNB VPB VPWR Z}
}
