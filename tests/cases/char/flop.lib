/* flip-flops for the Verilog writer: the centre entry of each 3 by 3 table stands out */
library ("flop_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1224, 0.651");
        index_2 ("0.0005, 0.0094, 0.176");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.1224, 0.651");
        index_2 ("0.01, 0.1224, 0.651");
    }
    lu_table_template ("constraint_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.1224, 0.651");
    }
    cell ("fidmux__dfp_1") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.0200, 0.0300, 0.0400", \
                            "0.0500, 0.0481, 0.0700", \
                            "0.0800, 0.0900, 0.1000");
                }
                fall_constraint ("constraint_3x3") {
                    values ("0.0500, 0.0600, 0.0700", \
                            "0.0800, 0.1037, 0.1000", \
                            "0.1100, 0.1200, 0.1300");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.0900, -0.0800, -0.0700", \
                            "-0.0600, -0.0352, -0.0400", \
                            "-0.0300, -0.0200, -0.0100");
                }
                fall_constraint ("constraint_3x3") {
                    values ("-0.1200, -0.1100, -0.1000", \
                            "-0.0900, -0.0605, -0.0700", \
                            "-0.0600, -0.0500, -0.0400");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3") {
                    values ("0.0977, 0.1152, 0.1992");
                }
                fall_constraint ("constraint_3") {
                    values ("0.1289, 0.1719, 0.4043");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_3x3") {
                    values ("0.1000, 0.1100, 0.1200", \
                            "0.1300, 0.2737, 0.1500", \
                            "0.1600, 0.1700, 0.1800");
                }
                cell_fall ("delay_3x3") {
                    values ("0.1000, 0.1100, 0.1200", \
                            "0.1300, 0.2237, 0.1500", \
                            "0.1600, 0.1700, 0.1800");
                }
            }
        }
    }
    cell ("fidmux__dfn_1") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "!CLK_N";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    values ("0.0300, 0.0400, 0.0500", \
                            "0.0600, 0.0612, 0.0800", \
                            "0.0900, 0.1000, 0.1100");
                }
                fall_constraint ("constraint_3x3") {
                    values ("0.0400, 0.0500, 0.0600", \
                            "0.0700, 0.0925, 0.0900", \
                            "0.1000, 0.1100, 0.1200");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    values ("-0.0800, -0.0700, -0.0600", \
                            "-0.0500, -0.0207, -0.0300", \
                            "-0.0200, -0.0100, 0.0000");
                }
                fall_constraint ("constraint_3x3") {
                    values ("-0.1100, -0.1000, -0.0900", \
                            "-0.0800, -0.0419, -0.0600", \
                            "-0.0500, -0.0400, -0.0300");
                }
            }
        }
        pin ("CLK_N") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
            timing () {
                related_pin : "CLK_N";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3") {
                    values ("0.1063, 0.1288, 0.2201");
                }
                fall_constraint ("constraint_3") {
                    values ("0.1175, 0.1544, 0.3810");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("delay_3x3") {
                    values ("0.1000, 0.1100, 0.1200", \
                            "0.1300, 0.2866, 0.1500", \
                            "0.1600, 0.1700, 0.1800");
                }
                cell_fall ("delay_3x3") {
                    values ("0.1000, 0.1100, 0.1200", \
                            "0.1300, 0.2391, 0.1500", \
                            "0.1600, 0.1700, 0.1800");
                }
            }
        }
    }
}
