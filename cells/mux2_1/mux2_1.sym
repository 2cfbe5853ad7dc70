v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist fidmux__mux2_1"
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
B 5 -102.5 -42.5 -97.5 -37.5 {name=A0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=A1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=S dir=in}
B 5 -22.5 87.5 -17.5 92.5 {name=VGND dir=inout}
B 5 17.5 87.5 22.5 92.5 {name=VNB dir=inout}
B 5 -22.5 -92.5 -17.5 -87.5 {name=VPB dir=inout}
B 5 17.5 -92.5 22.5 -87.5 {name=VPWR dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=X dir=out}
L 4 -100 -40 -80 -40 {}
T {A0} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {A1} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {S} -75 34 0 0 0.2 0.2 {}
L 4 -20 70 -20 90 {}
T {VGND} -14 65 3 0 0.2 0.2 {}
L 4 20 70 20 90 {}
T {VNB} 26 65 3 0 0.2 0.2 {}
L 4 -20 -90 -20 -70 {}
T {VPB} -26 -65 1 0 0.2 0.2 {}
L 4 20 -90 20 -70 {}
T {VPWR} 14 -65 1 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {X} 75 -6 0 1 0.2 0.2 {}
T {fidmux__mux2_1} -75 -120 0 0 0.2 0.2 {}
T {@name} 75 80 0 1 0.2 0.2 {}
