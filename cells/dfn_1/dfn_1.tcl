source cells/dfp_1/flop.tcl

template::flop dfn_1 CLK_N
