v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -530 420 -490 {lab=clk}
N 720 -530 720 -490 {lab=db}
N 1020 -530 1020 -490 {lab=m}
N 1320 -530 1320 -490 {lab=mb}
N 1620 -630 1620 -590 {lab=mk}
N 1620 -530 1620 -490 {lab=m}
N 1620 -430 1620 -390 {lab=mh}
N 1920 -530 1920 -490 {lab=s}
N 2220 -530 2220 -490 {lab=sb}
N 2520 -630 2520 -590 {lab=sk}
N 2520 -530 2520 -490 {lab=s}
N 2520 -430 2520 -390 {lab=sh}
N 2820 -530 2820 -490 {lab=Q}
C {devices/ipin.sym} 80 -700 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 80 -670 0 0 {name=p2 lab=CLK_N}
C {devices/iopin.sym} 80 -640 0 1 {name=p3 lab=VGND}
C {devices/iopin.sym} 80 -610 0 1 {name=p4 lab=VNB}
C {devices/iopin.sym} 80 -580 0 1 {name=p5 lab=VPB}
C {devices/iopin.sym} 80 -550 0 1 {name=p6 lab=VPWR}
C {devices/opin.sym} 80 -500 0 0 {name=p7 lab=Q}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -560 0 0 {name=M1
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -460 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -560 0 0 {name=M3
W=0.65
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -460 0 0 {name=M4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -560 0 0 {name=M5
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -460 0 0 {name=M6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -560 0 0 {name=M7
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -460 0 0 {name=M8
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -660 0 0 {name=M9
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -560 0 0 {name=M10
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -460 0 0 {name=M11
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -360 0 0 {name=M12
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 -560 0 0 {name=M13
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -460 0 0 {name=M14
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -560 0 0 {name=M15
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -460 0 0 {name=M16
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 -660 0 0 {name=M17
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 -560 0 0 {name=M18
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -460 0 0 {name=M19
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -360 0 0 {name=M20
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 -560 0 0 {name=M21
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -460 0 0 {name=M22
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l1 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l2 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l4 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l5 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l6 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l8 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 680 -560 0 0 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 720 -560 0 1 {name=l10 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 720 -590 0 1 {name=l11 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l12 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 680 -460 0 0 {name=l13 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 720 -460 0 1 {name=l14 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 720 -490 0 1 {name=l15 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l16 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l17 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=l18 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l19 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l20 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 980 -460 0 0 {name=l21 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 1020 -460 0 1 {name=l22 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l23 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l24 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l25 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l26 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1320 -590 0 1 {name=l27 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l28 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1280 -460 0 0 {name=l29 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1320 -460 0 1 {name=l30 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1320 -490 0 1 {name=l31 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l32 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1580 -660 0 0 {name=l33 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1620 -660 0 1 {name=l34 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1620 -690 0 1 {name=l35 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l36 sig_type=std_logic lab=mk}
C {devices/lab_pin.sym} 1580 -560 0 0 {name=l37 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1620 -560 0 1 {name=l38 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1620 -590 0 1 {name=l39 sig_type=std_logic lab=mk}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l40 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1580 -460 0 0 {name=l41 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1620 -460 0 1 {name=l42 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1620 -490 0 1 {name=l43 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l44 sig_type=std_logic lab=mh}
C {devices/lab_pin.sym} 1580 -360 0 0 {name=l45 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1620 -360 0 1 {name=l46 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1620 -390 0 1 {name=l47 sig_type=std_logic lab=mh}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l48 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1880 -560 0 0 {name=l49 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 1920 -560 0 1 {name=l50 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1920 -590 0 1 {name=l51 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l52 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1880 -460 0 0 {name=l53 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1920 -460 0 1 {name=l54 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1920 -490 0 1 {name=l55 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l56 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 2180 -560 0 0 {name=l57 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2220 -560 0 1 {name=l58 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2220 -590 0 1 {name=l59 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l60 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2180 -460 0 0 {name=l61 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2220 -460 0 1 {name=l62 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2220 -490 0 1 {name=l63 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l64 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2480 -660 0 0 {name=l65 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2520 -660 0 1 {name=l66 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2520 -690 0 1 {name=l67 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2520 -630 0 1 {name=l68 sig_type=std_logic lab=sk}
C {devices/lab_pin.sym} 2480 -560 0 0 {name=l69 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2520 -560 0 1 {name=l70 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2520 -590 0 1 {name=l71 sig_type=std_logic lab=sk}
C {devices/lab_pin.sym} 2520 -530 0 1 {name=l72 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2480 -460 0 0 {name=l73 sig_type=std_logic lab=CLK_N}
C {devices/lab_pin.sym} 2520 -460 0 1 {name=l74 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2520 -490 0 1 {name=l75 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l76 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 2480 -360 0 0 {name=l77 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2520 -360 0 1 {name=l78 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2520 -390 0 1 {name=l79 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l80 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2780 -560 0 0 {name=l81 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2820 -560 0 1 {name=l82 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2820 -590 0 1 {name=l83 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2820 -530 0 1 {name=l84 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2780 -460 0 0 {name=l85 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2820 -460 0 1 {name=l86 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2820 -490 0 1 {name=l87 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l88 sig_type=std_logic lab=VGND}
T {clock} 340 -800 0 0 0.4 0.4 {}
T {input} 640 -800 0 0 0.4 0.4 {}
T {master} 940 -800 0 0 0.4 0.4 {}
T {slave} 1840 -800 0 0 0.4 0.4 {}
T {output} 2740 -800 0 0 0.4 0.4 {}
