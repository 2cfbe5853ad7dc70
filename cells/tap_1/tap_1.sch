v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 80 -580 0 1 {name=p1 lab=VGND}
C {devices/iopin.sym} 80 -550 0 1 {name=p2 lab=VPWR}
