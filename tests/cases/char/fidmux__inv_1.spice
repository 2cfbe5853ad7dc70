* an inverter of ideal switches, standing in for the extracted netlist
.subckt fidmux__inv_1 A VGND VNB VPB VPWR Y
sup VPWR up VPWR A closed
rup up Y 20k
sdown down VGND A VGND closed
rdown Y down 10k
.model closed sw vt=0.9 vh=0.001 ron=1 roff=1e15
.ends
