* a switched RC: 100k up, 50k down, 10 fF inside
.subckt fidmux__rc_1 A VGND VNB VPB VPWR Y
sup VPWR up A VGND closed
rup up Y 100k
sdown down VGND VPWR A closed
rdown Y down 50k
cinside Y VGND 10f
.model closed sw vt=0.9 vh=0.001 ron=1 roff=1e15
.ends
