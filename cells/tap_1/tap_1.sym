v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist fidmux__tap_1"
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
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout}
L 4 0 40 0 60 {}
T {VGND} 6 35 3 0 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {VPWR} -6 -35 1 0 0.2 0.2 {}
T {fidmux__tap_1} -75 -90 0 0 0.2 0.2 {}
T {@name} 75 50 0 1 0.2 0.2 {}
