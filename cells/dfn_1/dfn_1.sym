v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist fidmux__dfn_1"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CLK_N dir=in}
B 5 -22.5 87.5 -17.5 92.5 {name=VGND dir=inout}
B 5 17.5 87.5 22.5 92.5 {name=VNB dir=inout}
B 5 -22.5 -92.5 -17.5 -87.5 {name=VPB dir=inout}
B 5 17.5 -92.5 22.5 -87.5 {name=VPWR dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=Q dir=out}
L 4 -100 -20 -80 -20 {}
T {D} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -90 20 {}
A 4 -85 20 5 0 360 {}
L 4 -80 12 -70 20 {}
L 4 -70 20 -80 28 {}
T {CLK_N} -66 14 0 0 0.2 0.2 {}
L 4 -20 70 -20 90 {}
T {VGND} -14 65 3 0 0.2 0.2 {}
L 4 20 70 20 90 {}
T {VNB} 26 65 3 0 0.2 0.2 {}
L 4 -20 -90 -20 -70 {}
T {VPB} -26 -65 1 0 0.2 0.2 {}
L 4 20 -90 20 -70 {}
T {VPWR} 14 -65 1 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {Q} 75 -26 0 1 0.2 0.2 {}
T {fidmux__dfn_1} -75 -120 0 0 0.2 0.2 {}
T {@name} 75 80 0 1 0.2 0.2 {}
