source tech/mux.tcl

namespace eval template {
gated_mux mux2i_1 8
pin Y 4 0.255 3.075 output
finish {A0 A1 S VGND VNB VPB VPWR Y}
}
