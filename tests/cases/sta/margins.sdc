create_clock -name clk -period 4.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
set_clock_gating_check -high -setup 0.1 -hold 0.05 [get_pins out_mux/A1]
set_clock_gating_check -low -setup 0.1 -hold 0.05 [get_pins out_mux/A0]
