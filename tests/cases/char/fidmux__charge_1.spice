* A charges 10 fF from VPWR and discharges it to VGND; Y follows B
.subckt fidmux__charge_1 A B VGND VNB VPB VPWR Y
scharge VPWR inside A VGND closed
sdischarge inside VGND VPWR A closed
cinside inside VGND 10f
sup VPWR Y B VGND closed
sdown Y VGND VPWR B closed
.model closed sw vt=0.9 vh=0.001 ron=1 roff=1e15
.ends
