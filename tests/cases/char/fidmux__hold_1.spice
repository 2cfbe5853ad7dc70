* a static flip-flop of ideal parts: switches of 10 ohm pass D into the master while CLK
* is low and into the slave while it is high, each stage keeps its level through 100 kohm
* from an ideal inverter, 1 Gohm across the supply leaks 1.8 nA and another 1.8 nA runs
* from VPWR into a low Q; s also feeds 1 pF through 1 Gohm, which takes a millisecond to
* follow it
.subckt fidmux__hold_1 D CLK VGND VNB VPB VPWR Q
bdb db VGND v=v(VPWR)*(1-tanh(50*(v(D)-v(VPWR)/2)))/2
smaster db m VPWR CLK closed
cm m VGND 1f
bmb mbdrive VGND v=v(VPWR)*(1-tanh(50*(v(m)-v(VPWR)/2)))/2
rmb mbdrive mb 1k
bmkeep mkeep VGND v=v(VPWR)*(1-tanh(50*(v(mb)-v(VPWR)/2)))/2
rmkeep mkeep m 100k
sslave mb s CLK VGND closed
cs s VGND 1f
bsb sbdrive VGND v=v(VPWR)*(1-tanh(50*(v(s)-v(VPWR)/2)))/2
rsb sbdrive sb 1k
bskeep skeep VGND v=v(VPWR)*(1-tanh(50*(v(sb)-v(VPWR)/2)))/2
rskeep skeep s 100k
rslow s slow 1g
cslow slow VGND 1p
bq qdrive VGND v=v(VPWR)*(1-tanh(50*(v(sb)-v(VPWR)/2)))/2
rq qdrive Q 1k
rsupply VPWR VGND 1g
rlow VPWR Q 1g
.model closed sw vt=0.9 vh=0.001 ron=10 roff=1e12
.ends
