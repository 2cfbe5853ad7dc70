* an ideal flip-flop: D reaches the first stage through a line of 100 ps, each stage is
* a switch of 10 ohm onto 10 fF, and a steep comparator drives Q through 10 kohm, so the
* setup is the line's delay and the hold its negative
.subckt fidmux__delay_1 D CLK VGND VNB VPB VPWR Q
tline D VGND late VGND z0=50 td=100p
rend late VGND 50
sfirst late first VPWR CLK closed
cfirst first VGND 10f
ecopy copy VGND first VGND 1
ssecond copy second CLK VGND closed
csecond second VGND 10f
bcompare out VGND v=v(VPWR)*(1+tanh(50*(v(second)-v(VPWR)/2)))/2
rout out Q 10k
cout Q VGND 10f
.model closed sw vt=0.9 vh=0.001 ron=10 roff=1e12
.ends
