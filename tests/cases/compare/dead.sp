* comparison measures on an output that never switches, 1.8 V

.param vdd=1.8
.include compare.drive

vp_dead vpwr vpwr_dead 0
rp_dead vpwr_dead 0 1t
vs_dead s s_dead 0
rs_dead s_dead 0 1t
va0_dead a0 a0_dead 0
ra_dead a0_dead 0 1t
vy_dead y_dead 0 0

.control
set circuits = ( dead )
.include compare.run
.endc

.end
