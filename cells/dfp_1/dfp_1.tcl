source cells/dfp_1/flop.tcl

template::flop dfp_1 CLK
