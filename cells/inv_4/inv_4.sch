v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -530 420 -490 {lab=Y}
C {devices/ipin.sym} 80 -600 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 80 -550 0 1 {name=p2 lab=VGND}
C {devices/iopin.sym} 80 -520 0 1 {name=p3 lab=VNB}
C {devices/iopin.sym} 80 -490 0 1 {name=p4 lab=VPB}
C {devices/iopin.sym} 80 -460 0 1 {name=p5 lab=VPWR}
C {devices/opin.sym} 80 -410 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -560 0 0 {name=M1
W=1
L=0.15
nf=1
mult=4
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l2 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l3 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 400 -460 0 0 {name=M2
W=0.65
L=0.15
nf=1
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l5 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l6 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l7 sig_type=std_logic lab=Y}
