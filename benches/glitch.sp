* glitch of mux2i_1 and mux2_1 with A0 = A1 while S and a skewed complement move

vp vpwr 0 {vdd}
vs s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vc sc 0 pwl(0 0 1n 0 1.1n {vdd})
va a 0 pwl(0 {vdd} 1 {vdd})
vn nb 0 pwl(0 0 1.3n 0 1.4n {vdd})
vnx nbx 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0)

* plain run
xfp a a s 0 0 vpwr vpwr plain_fidmux fidmux__mux2i_1
xap s a sc a 0 0 vpwr vpwr plain_aoi sky130_fd_sc_hd__a22oi_1
xkp a a s 0 0 vpwr vpwr plain_kit sky130_fd_sc_hd__mux2i_1
cfp plain_fidmux 0 10f
cap plain_aoi 0 10f
ckp plain_kit 0 10f
xmp a a s 0 0 vpwr vpwr plain_mux2 fidmux__mux2_1
cmp plain_mux2 0 10f

* coupled run, with an undriven node at either rail
xfc a a s 0 0 vpwr vpwr coupled_fidmux fidmux__mux2i_1
xac s a sc a 0 0 vpwr vpwr coupled_aoi sky130_fd_sc_hd__a22oi_1
xkc a a s 0 0 vpwr vpwr coupled_kit sky130_fd_sc_hd__mux2i_1
cfc coupled_fidmux 0 10f
cac coupled_aoi 0 10f
ckc coupled_kit 0 10f
cfl float_low 0 10f
cfh float_high 0 10f
.ic v(float_low)=0 v(float_high)={vdd}
ccf coupled_fidmux nb 3f
cca coupled_aoi nb 3f
cck coupled_kit nb 3f
ccl float_low nb 3f
cch float_high nb 3f

* mux2_1 does not invert, so its neighbour moves the other way
xmc a a s 0 0 vpwr vpwr coupled_mux2 fidmux__mux2_1
cmc coupled_mux2 0 10f
ccm coupled_mux2 nbx 3f

.control
let vsup = @vp[dc]
let half = vsup / 2
let quiet = 0.3n
let lanes = 0
set nb = nb
set circuits = ( fidmux aoi kit mux2 )
set neighbours = ( nb nb nb nbx )

* skews with 100 ps edges and the neighbour 0.25 ns after S, then the
* slowest S edges that the Liberty allows (0.651 ns on mux2i_1, the grid's
* 1.5 ns on mux2_1), with the neighbour moved from half a ramp before S
* starts to the end of the ramp
foreach slow 0 0.651 1.5
  let t0 = 1n
  let stop = 5n
  if $slow
    let ramp = {$slow}n / 0.6
    set skews = ( 0 )
    set steps = ( -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 )
  else
    let ramp = 0.1n
    set skews = ( -0.5n -0.2n -0.1n 0 0.05n 0.1n 0.2n 0.5n 1n 1.5n 2n )
    set steps = ( 0 )
  end

  * S starts later on the longest ramp, so that the earliest neighbour edge
  * still follows the rail reading, and the lane runs 1 ns longer to read
  * the latest one
  if ramp gt 2n
    let t0 = 2n
    let stop = 6n
  end

  foreach skew $skews
    foreach step $steps
      foreach fall 1 0
        foreach data 1 0
          if $slow
            let offset = ramp * ($step / 16 - 0.5)
          else
            let offset = 0.25n
          end
          let s_from = vsup * $fall
          let s_to = vsup - s_from
          let s_end = t0 + ramp
          let c_start = t0 + $skew
          let c_end = c_start + ramp
          let a_level = vsup * $data
          let n_from = vsup - a_level
          let n_start = t0 + ramp / 2 + offset - 50p
          let n_end = n_start + 100p
          alter @vs[pwl] = [ 0 $&s_from $&t0 $&s_from $&s_end $&s_to ]
          alter @vc[pwl] = [ 0 $&s_to $&c_start $&s_to $&c_end $&s_from ]
          alter @va[pwl] = [ 0 $&a_level 1 $&a_level ]
          alter @vn[pwl] = [ 0 $&n_from $&n_start $&n_from $&n_end $&a_level ]
          alter @vnx[pwl] = [ 0 $&a_level $&n_start $&a_level $&n_end $&n_from ]
          tran 10p $&stop 0 10p

          let ok = 1
          foreach index 1 2 3 4
            set circuit = $circuits[$index]
            set out = plain_{$circuit}
            .include glitch.meas
            let ok = ok and found
            let {$circuit} = excursion
            set out = coupled_{$circuit}
            set nb = $neighbours[$index]
            .include glitch.meas
            let ok = ok and found
            let {$circuit}_held = held
            let {$circuit}_peak = excursion
          end
          set nb = nb
          if $data
            set out = float_low
          else
            set out = float_high
          end
          .include glitch.meas
          let ok = ok and found
          let float_held = held
          let float_peak = excursion

          let skew_ns = $skew * 1e9
          let slew_ns = ramp * 0.6e9
          let offset_ns = offset * 1e9
          let lanes = lanes + 1
          if ok
            echo "lane skew $&skew_ns fall $fall data $data slew $&slew_ns neighbour $&offset_ns fidmux $&fidmux aoi $&aoi kit $&kit fidmux_held $&fidmux_held fidmux_peak $&fidmux_peak aoi_held $&aoi_held aoi_peak $&aoi_peak kit_held $&kit_held kit_peak $&kit_peak mux2 $&mux2 mux2_held $&mux2_held mux2_peak $&mux2_peak float_held $&float_held float_peak $&float_peak"
          else
            echo "lane skew $&skew_ns fall $fall data $data: a measure found no point"
          end
          destroy all
        end
      end
    end
  end
end
echo "lanes $&lanes"
.endc

.end
