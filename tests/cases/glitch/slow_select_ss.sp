* mux2i_1 coupled glitch at ss_100C_1v60, A0 = A1 = 0, S rising over 2.5 ns, neighbour falling 0.6 ns before S crosses 50%
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include build/extracted/fidmux__mux2i_1.spice
.include build/extracted/sky130_fd_sc_hd__mux2i_1.spice
.temp 100
vp vpwr 0 1.6
va a 0 0
vs s 0 pwl(0 0 2e-09 0 4.500000000000001e-09 1.6)
vn nb 0 pwl(0 1.6 2.65e-09 1.6 2.7500000000000002e-09 0)
x1 a a s 0 0 vpwr vpwr y fidmux__mux2i_1
cy y 0 10f
cc y nb 3f
xk a a s 0 0 vpwr vpwr yk sky130_fd_sc_hd__mux2i_1
cyk yk 0 10f
cck yk nb 3f
cf fl 0 10f
ccf fl nb 3f
.ic v(fl)=1.6
.tran 1p 4.65e-09
.options maxstep=5p
.control
run
meas tran y0 find v(y) at=1.9e-09
meas tran yh find v(y) at=3.6500000000000004e-09
meas tran yk0 find v(yk) at=1.9e-09
meas tran ykh find v(yk) at=3.6500000000000004e-09
meas tran yp min v(y) from=2e-09 to=4.65e-09
meas tran fl0 find v(fl) at=1.9e-09
meas tran flh find v(fl) at=3.6500000000000004e-09
let held = 100*abs(yh-y0)/1.6
let peak = 100*abs(yp-y0)/1.6
let heldk = 100*abs(ykh-yk0)/1.6
let heldf = 100*abs(flh-fl0)/1.6
print held peak heldk heldf
.endc
.end
