* an inverter whose pull-up names no model
.subckt fidmux__inv_1 A VGND VNB VPB VPWR Y
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_nomodel L=0.15 W=1
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends
