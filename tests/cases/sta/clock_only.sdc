create_clock -name clk -period 4.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
