* mux2i_1 and mux2_1 beside the kit's and the a22oi mux, same edges, 10 fF loads

.include compare.drive

* each mux draws its supply, S and A0 through zero-volt sources of its own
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

* a22oi_1 with S on A1 and the inverter's complement on B1
vp_aoi vpwr vpwr_aoi 0
vs_aoi s s_aoi 0
va0_aoi a0 a0_aoi 0
xai s_aoi 0 0 vpwr_aoi vpwr_aoi sb_aoi sky130_fd_sc_hd__inv_1
xa s_aoi a1 sb_aoi a0_aoi 0 0 vpwr_aoi vpwr_aoi y_aoi sky130_fd_sc_hd__a22oi_1
ca y_aoi 0 10f

* the non-inverting pair, mux2_1 against the kit's mux2_1
vp_mux2 vpwr vpwr_mux2 0
vs_mux2 s s_mux2 0
va0_mux2 a0 a0_mux2 0
xm a0_mux2 a1 s_mux2 0 0 vpwr_mux2 vpwr_mux2 y_mux2 fidmux__mux2_1
cm y_mux2 0 10f

vp_kit_mux2 vpwr vpwr_kit_mux2 0
vs_kit_mux2 s s_kit_mux2 0
va0_kit_mux2 a0 a0_kit_mux2 0
xkm a0_kit_mux2 a1 s_kit_mux2 0 0 vpwr_kit_mux2 vpwr_kit_mux2 y_kit_mux2 sky130_fd_sc_hd__mux2_1
ckm y_kit_mux2 0 10f

.control
set circuits = ( fidmux kit aoi mux2 kit_mux2 )
.include compare.run
.endc

.end
