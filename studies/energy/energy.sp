* select energy of mux2i_1 against the sizes of its select inverter and devices

.param inverter_n=0.42 inverter_p=0.55 select_n=0.5 select_p=0.84
.include benches/compare.drive
vn nb 0 pwl(0 0 1 0)

* mux2i_1 with the select devices next to Y, sized by the parameters above;
* the data devices keep the cell's widths
.subckt study_mux A0 A1 S VGND VNB VPB VPWR Y
xm1 sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15 w={inverter_p} nf=1
+ ad={inverter_p*0.29} as={inverter_p*0.29} pd={2*(inverter_p+0.29)} ps={2*(inverter_p+0.29)} nrd={0.29/inverter_p} nrs={0.29/inverter_p}
+ sa=0 sb=0 sd=0
xm2 sb S VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w={inverter_n} nf=1
+ ad={inverter_n*0.29} as={inverter_n*0.29} pd={2*(inverter_n+0.29)} ps={2*(inverter_n+0.29)} nrd={0.29/inverter_n} nrs={0.29/inverter_n}
+ sa=0 sb=0 sd=0
xm3 pu0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1.1 nf=1
+ ad={1.1*0.29} as={1.1*0.29} pd={2*(1.1+0.29)} ps={2*(1.1+0.29)} nrd={0.29/1.1} nrs={0.29/1.1}
+ sa=0 sb=0 sd=0
xm4 Y S pu0 VPB sky130_fd_pr__pfet_01v8_hvt l=0.15 w={select_p} nf=1
+ ad={select_p*0.29} as={select_p*0.29} pd={2*(select_p+0.29)} ps={2*(select_p+0.29)} nrd={0.29/select_p} nrs={0.29/select_p}
+ sa=0 sb=0 sd=0
xm5 Y sb pd0 VNB sky130_fd_pr__nfet_01v8 l=0.15 w={select_n} nf=1
+ ad={select_n*0.29} as={select_n*0.29} pd={2*(select_n+0.29)} ps={2*(select_n+0.29)} nrd={0.29/select_n} nrs={0.29/select_n}
+ sa=0 sb=0 sd=0
xm6 pd0 A0 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.72 nf=1
+ ad={0.72*0.29} as={0.72*0.29} pd={2*(0.72+0.29)} ps={2*(0.72+0.29)} nrd={0.29/0.72} nrs={0.29/0.72}
+ sa=0 sb=0 sd=0
xm7 pu1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1.06 nf=1
+ ad={1.06*0.29} as={1.06*0.29} pd={2*(1.06+0.29)} ps={2*(1.06+0.29)} nrd={0.29/1.06} nrs={0.29/1.06}
+ sa=0 sb=0 sd=0
xm8 Y sb pu1 VPB sky130_fd_pr__pfet_01v8_hvt l=0.15 w={select_p} nf=1
+ ad={select_p*0.29} as={select_p*0.29} pd={2*(select_p+0.29)} ps={2*(select_p+0.29)} nrd={0.29/select_p} nrs={0.29/select_p}
+ sa=0 sb=0 sd=0
xm9 Y S pd1 VNB sky130_fd_pr__nfet_01v8 l=0.15 w={select_n} nf=1
+ ad={select_n*0.29} as={select_n*0.29} pd={2*(select_n+0.29)} ps={2*(select_n+0.29)} nrd={0.29/select_n} nrs={0.29/select_n}
+ sa=0 sb=0 sd=0
xm10 pd1 A1 VGND VNB sky130_fd_pr__nfet_01v8 l=0.15 w=0.68 nf=1
+ ad={0.68*0.29} as={0.68*0.29} pd={2*(0.68+0.29)} ps={2*(0.68+0.29)} nrd={0.29/0.68} nrs={0.29/0.68}
+ sa=0 sb=0 sd=0
.ends

* the comparison circuits: the cell, the kit's mux2i_1 and the sized copy
vp_fidmux vpwr vpwr_fidmux 0
vs_fidmux s s_fidmux 0
va0_fidmux a0 a0_fidmux 0
xf a0_fidmux a1 s_fidmux 0 0 vpwr_fidmux vpwr_fidmux y_fidmux fidmux__mux2i_1
cf y_fidmux 0 10f

vp_kit vpwr vpwr_kit 0
vs_kit s s_kit 0
va0_kit a0 a0_kit 0
xk a0_kit a1 s_kit 0 0 vpwr_kit vpwr_kit y_kit sky130_fd_sc_hd__mux2i_1
ck y_kit 0 10f

vp_study vpwr vpwr_study 0
vs_study s s_study 0
va0_study a0 a0_study 0
xs a0_study a1 s_study 0 0 vpwr_study vpwr_study y_study study_mux
cs y_study 0 10f

* the coupled glitch run on the sized copy, 3 fF to the neighbour nb
xg a0 a1 s 0 0 vpwr vpwr y_glitch study_mux
cg y_glitch 0 10f
ccg y_glitch nb 3f

.control
* the points: select inverter n and p, select n and p (both branches), in um
set inverter_ns = ( 0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.42 )
set inverter_ps = ( 0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.55 0.55 0.55 0.55 0.55 0.55 0.55 0.55 )
set select_ns = ( 0.42 0.42 0.42 0.5 0.42 0.42 0.5 0.65 0.42 0.42 0.42 0.5 0.42 0.42 0.5 0.65 )
set select_ps = ( 0.42 0.55 0.65 0.65 0.74 0.84 0.84 1.0 0.42 0.55 0.65 0.65 0.74 0.84 0.84 1.0 )
set circuits = ( fidmux kit study )
set out = y_glitch
set nb = nb
foreach point 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alterparam inverter_n = $inverter_ns[$point]
  alterparam inverter_p = $inverter_ps[$point]
  alterparam select_n = $select_ns[$point]
  alterparam select_p = $select_ps[$point]
  reset
  echo "point $point inverter_n $inverter_ns[$point] inverter_p $inverter_ps[$point] select_n $select_ns[$point] select_p $select_ps[$point]"
  .include benches/compare.run
  destroy all

  * the slow lanes of the glitch bench: S at the Liberty's slew limit, the
  * neighbour moved from half a ramp before S starts to the end of the ramp
  let vsup = @vp[dc]
  let half = vsup / 2
  let t0 = 1n
  let quiet = 0.3n
  let stop = 5n
  let ramp = 0.651n / 0.6
  let worst = 0
  let ok = 1
  foreach fall 1 0
    foreach data 1 0
      foreach step -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
        let offset = ramp * ($step / 16 - 0.5)
        let s_from = vsup * $fall
        let s_to = vsup - s_from
        let s_end = t0 + ramp
        let a_level = vsup * $data
        let n_from = vsup - a_level
        let n_start = t0 + ramp / 2 + offset - 50p
        let n_end = n_start + 100p
        alter @vs[pwl] = [ 0 $&s_from $&t0 $&s_from $&s_end $&s_to ]
        alter @va0[pwl] = [ 0 $&a_level 1 $&a_level ]
        alter @va1[pwl] = [ 0 $&a_level 1 $&a_level ]
        alter @vn[pwl] = [ 0 $&n_from $&n_start $&n_from $&n_end $&a_level ]
        tran 10p 5n 0 10p
        .include benches/glitch.meas
        let ok = ok and found
        if held gt worst
          let worst = held
        end
        destroy all
      end
    end
  end
  if ok
    echo "glitch $point held $&worst"
  else
    echo "glitch $point: a measure found no point"
  end
end
echo "points 16"
.endc

.end
