v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -530 420 -490 {lab=sb}
N 720 -530 720 -490 {lab=pu0}
N 720 -330 720 -290 {lab=pd0}
N 720 -430 720 -390 {lab=xb}
N 1020 -530 1020 -490 {lab=pu1}
N 1020 -330 1020 -290 {lab=pd1}
N 1020 -430 1020 -390 {lab=xb}
C {devices/ipin.sym} 80 -600 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} 80 -570 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} 80 -540 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 80 -490 0 1 {name=p4 lab=VGND}
C {devices/iopin.sym} 80 -460 0 1 {name=p5 lab=VNB}
C {devices/iopin.sym} 80 -430 0 1 {name=p6 lab=VPB}
C {devices/iopin.sym} 80 -400 0 1 {name=p7 lab=VPWR}
C {devices/opin.sym} 80 -350 0 0 {name=p8 lab=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -560 0 0 {name=M1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l1 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l2 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l3 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 400 -460 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l4 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l5 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l6 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l7 sig_type=std_logic lab=sb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -560 0 0 {name=M3
W=1.1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -560 0 0 {name=l8 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 720 -560 0 1 {name=l9 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -460 0 0 {name=M4
W=0.74
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -460 0 0 {name=l10 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 720 -460 0 1 {name=l11 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 720 -590 0 1 {name=l12 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l13 sig_type=std_logic lab=pu0}
C {sky130_fd_pr/nfet_01v8.sym} 700 -360 0 0 {name=M5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -360 0 0 {name=l14 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 720 -360 0 1 {name=l15 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 700 -260 0 0 {name=M6
W=0.72
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -260 0 0 {name=l16 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l17 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l18 sig_type=std_logic lab=pd0}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l19 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l20 sig_type=std_logic lab=xb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -560 0 0 {name=M7
W=1.06
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l21 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=l22 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -460 0 0 {name=M8
W=0.74
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -460 0 0 {name=l23 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1020 -460 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l25 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l26 sig_type=std_logic lab=pu1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -360 0 0 {name=M9
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l27 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -260 0 0 {name=M10
W=0.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -260 0 0 {name=l29 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1020 -260 0 1 {name=l30 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l31 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l32 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l33 sig_type=std_logic lab=xb}
N 1320 -530 1320 -490 {lab=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -560 0 0 {name=M11
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l34 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l35 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1320 -590 0 1 {name=l36 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -460 0 0 {name=M12
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -460 0 0 {name=l37 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1320 -460 0 1 {name=l38 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l39 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l40 sig_type=std_logic lab=X}
