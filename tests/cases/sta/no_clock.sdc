set_clock_gating_check -high -setup 0.0 -hold 0.0 [get_pins out_mux/A1]
set_clock_gating_check -low -setup 0.0 -hold 0.0 [get_pins out_mux/A0]
