* comparison measures on circuits of known figures, 1.8 V

.param vdd=1.8
.include compare.drive

* output of every circuit: x = |S - A0| into an RC of 100 ps rising and
* 200 ps falling, so each edge of the moving input has its own delay
.subckt probe s a0 y
bx x 0 v = abs(v(s) - v(a0))
brc x y i = (v(x) - v(y)) / (v(x) > v(y) ? 10k : 20k)
crc y 0 10f
.ends

* a bare 10 fF on S and on A0
vp_cap vpwr vpwr_cap 0
rp_cap vpwr_cap 0 1t
vs_cap s s_cap 0
va0_cap a0 a0_cap 0
cs_cap s_cap 0 10f
ca_cap a0_cap 0 10f
xp_cap s a0 y_cap probe

* 10 fF charged from VPWR and emptied to ground by ideal switches on x
.model closes sw vt=0.9 vh=0 ron=10k roff=1t
vp_switched vpwr vpwr_switched 0
vs_switched s s_switched 0
va0_switched a0 a0_switched 0
rs_switched s_switched 0 1t
ra_switched a0_switched 0 1t
xp_switched s a0 y_switched probe
bx_switched x_switched 0 v = abs(v(s) - v(a0))
s1_switched vpwr_switched c_switched x_switched 0 closes
s2_switched c_switched 0 vpwr x_switched closes
cc_switched c_switched 0 10f

* C V drawn from S and A0 only while they fall, a 360 uA peak over each 100 ps edge
vp_falling vpwr vpwr_falling 0
rp_falling vpwr_falling 0 1t
vs_falling s s_falling 0
va0_falling a0 a0_falling 0
is_falling s_falling 0 pwl(0 0 3.2n 0 3.25n 360u 3.3n 0 8.2n 0 8.25n 360u 8.3n 0
+ 13.2n 0 13.25n 360u 13.3n 0 18.2n 0 18.25n 360u 18.3n 0)
ia_falling a0_falling 0 pwl(0 0 23.2n 0 23.25n 360u 23.3n 0 28.2n 0 28.25n 360u 28.3n 0)
xp_falling s a0 y_falling probe

* a mux that follows the selected input (sense 1) or its complement (sense -1)
* into the same RC, which moves linearly while one input ramps
.subckt mux s a0 a1 y sense=1
bx x 0 v = {vdd} / 2 + {sense} * (v(a0) + (v(a1) - v(a0)) * v(s) / {vdd} - {vdd} / 2)
brc x y i = (v(x) - v(y)) / (v(x) > v(y) ? 10k : 20k)
crc y 0 10f
.ends

vp_follower vpwr vpwr_follower 0
rp_follower vpwr_follower 0 1t
vs_follower s s_follower 0
rs_follower s_follower 0 1t
va0_follower a0 a0_follower 0
ra_follower a0_follower 0 1t
xm_follower s_follower a0_follower a1 y_follower mux sense=1

vp_inverter vpwr vpwr_inverter 0
rp_inverter vpwr_inverter 0 1t
vs_inverter s s_inverter 0
rs_inverter s_inverter 0 1t
va0_inverter a0 a0_inverter 0
ra_inverter a0_inverter 0 1t
xm_inverter s_inverter a0_inverter a1 y_inverter mux sense=-1

.control
set circuits = ( cap switched falling follower inverter )
.include compare.run

* the falling circuit draws C V on the edge that the charge leaves out
meas tran fell integ i(vs_falling) from=3.2n to=4.9n
let fell_fc = fell * 1e15
echo "falling edge charge $&fell_fc"
.endc

.end
