v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist fidmux__einv_1"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=TE dir=in}
B 5 -22.5 67.5 -17.5 72.5 {name=VGND dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=VNB dir=inout}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VPB dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=VPWR dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=Z dir=out}
L 4 -100 -20 -80 -20 {}
T {A} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {TE} -75 14 0 0 0.2 0.2 {}
L 4 -20 50 -20 70 {}
T {VGND} -14 45 3 0 0.2 0.2 {}
L 4 20 50 20 70 {}
T {VNB} 26 45 3 0 0.2 0.2 {}
L 4 -20 -70 -20 -50 {}
T {VPB} -26 -45 1 0 0.2 0.2 {}
L 4 20 -70 20 -50 {}
T {VPWR} 14 -45 1 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {Z} 75 -6 0 1 0.2 0.2 {}
T {fidmux__einv_1} -75 -100 0 0 0.2 0.2 {}
T {@name} 75 60 0 1 0.2 0.2 {}
