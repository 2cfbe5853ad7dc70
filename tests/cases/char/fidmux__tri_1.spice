* a three-state driver of 10 kohm, turned on over 0.85 to 0.95 V of a gate that
* follows TE through 100 kohm and 10 fF
.subckt fidmux__tri_1 TE VGND VNB VPB VPWR Z
rdelay TE gate 100k
cdelay gate VGND 10f
bdrive VPWR Z i=max(0, min(1, (v(gate) - 0.85) / 0.1)) * (v(VPWR) - v(Z)) / 10k
.ends
