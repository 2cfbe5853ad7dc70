* buf_2 as a clock-tree leaf: A to X rise and fall at loads of 5 to 60 fF,
* input edges of 122.4 ps (20 to 80%), the middle slew of the delay tables

vp vpwr 0 {vdd}
va a 0 pwl(0 0 1n 0 1.204n {vdd} 4n {vdd} 4.204n 0)
xdut a 0 0 vpwr vpwr x fidmux__buf_2
cx x 0 5f

.control
foreach load 5f 10f 20f 30f 40f 50f 60f
  alter cx = $load
  tran 1p 7n 0 10p
  let half = v(vpwr)[0] / 2
  meas tran rise_delay trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
  meas tran fall_delay trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1
  * the difference over the smaller of the two
  let gap = abs(rise_delay - fall_delay)
  let skew_pct = 100 * gap / ((rise_delay + fall_delay - gap) / 2)
  print skew_pct
  destroy all
end
.endc

.end
