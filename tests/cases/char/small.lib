/* a small library for the Verilog writer: 3 by 3 tables whose centre entries are easy to see */
library ("small_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.001, 0.01, 0.1");
    }
    lu_table_template ("delay_3") {
        variable_1 : "input_net_transition";
        index_1 ("0.01, 0.1, 1.0");
    }
    cell ("fidmux__tap_1") {
        area : 1.6;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
    cell ("fidmux__inv_1") {
        area : 4.8;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values ("0.01, 0.02, 0.03", \
                            "0.04, 0.055, 0.06", \
                            "0.07, 0.08, 0.09");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.11, 0.12, 0.13", "0.14, 0.1525, 0.16", "0.17, 0.18, 0.19");
                }
                rise_transition ("delay_3x3") {
                    values ("0.01, 0.01, 0.01", "0.01, 0.01, 0.01", "0.01, 0.01, 0.01");
                }
                fall_transition ("delay_3x3") {
                    values ("0.01, 0.01, 0.01", "0.01, 0.01, 0.01", "0.01, 0.01, 0.01");
                }
            }
        }
    }
    cell ("fidmux__einv_1") {
        area : 9.6;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("TE") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "!A";
            three_state : "!TE";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values ("1, 2, 3", "4, 0.205, 6", "7, 8, 9");
                }
                cell_fall ("delay_3x3") {
                    values ("1, 2, 3", "4, 0.105, 6", "7, 8, 9");
                }
            }
            timing () {
                related_pin : "TE";
                timing_type : "three_state_enable";
                cell_rise ("delay_3x3") {
                    values ("1, 2, 3", "4, 0.31, 6", "7, 8, 9");
                }
                cell_fall ("delay_3x3") {
                    values ("1, 2, 3", "4, 0.32, 6", "7, 8, 9");
                }
            }
            timing () {
                related_pin : "TE";
                timing_type : "three_state_disable";
                cell_rise ("delay_3") {
                    values ("1, 0.041, 3");
                }
                cell_fall ("delay_3") {
                    values ("1, 0.042, 3");
                }
            }
        }
    }
}
