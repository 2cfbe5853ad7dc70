* a switched RC in place of buf_2: 2k up, 1k down, 100 fF inside; the switches
* close as A crosses VDD/2, so each delay is ln2 R (100 fF + load)
.subckt fidmux__buf_2 A VGND VNB VPB VPWR X
sup VPWR up A VGND closed
rup up X 2k
sdown down VGND VPWR A closed
rdown X down 1k
cinside X VGND 100f
.model closed sw vt=0.9 vh=0.001 ron=1 roff=1e15
.ends
