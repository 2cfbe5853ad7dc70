v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist fidmux__buf_2"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=VGND dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VNB dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VPB dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VPWR dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=X dir=out}
L 4 -100 0 -80 0 {}
T {A} -75 -6 0 0 0.2 0.2 {}
L 4 -20 40 -20 60 {}
T {VGND} -14 35 3 0 0.2 0.2 {}
L 4 20 40 20 60 {}
T {VNB} 26 35 3 0 0.2 0.2 {}
L 4 -20 -60 -20 -40 {}
T {VPB} -26 -35 1 0 0.2 0.2 {}
L 4 20 -60 20 -40 {}
T {VPWR} 14 -35 1 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {X} 75 -6 0 1 0.2 0.2 {}
T {fidmux__buf_2} -75 -90 0 0 0.2 0.2 {}
T {@name} 75 50 0 1 0.2 0.2 {}
