/* fidmux__dfn_1 and fidmux__dfp_1 of lib/fidmux__ss_100C_1v60.lib at commit 00872c8, whose setup, hold and width tables end at 0.651 ns while CLK, CLK_N and D accept 1.5 ns */
library ("fidmux__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        process : 1.0000000000;
        voltage : 1.6000000000;
        temperature : 100.0000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_voltage : 1.6000000000;
    nom_temperature : 100.0000000000;
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VPWR", 1.6);
    input_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    lu_table_template ("delay_slew_load") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
        index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
    }
    lu_table_template ("delay_slew") {
        variable_1 : "input_net_transition";
        index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
    }
    power_lut_template ("energy_slew_load") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
        index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
    }
    power_lut_template ("energy_slew") {
        variable_1 : "input_transition_time";
        index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
    }
    lu_table_template ("constraint_clock_data") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
        index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
    }
    lu_table_template ("constraint_clock") {
        variable_1 : "related_pin_transition";
        index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
    }
    cell ("fidmux__dfn_1") {
        area : 20.7792000000;
        cell_footprint : "fidmux__dfn";
        ff ("IQ","IQ_N") {
            clocked_on : "!CLK_N";
            next_state : "D";
        }
        cell_leakage_power : 0.0225093125;
        leakage_power () {
            when : "!D&!CLK_N&!IQ";
            value : 0.0167008000;
        }
        leakage_power () {
            when : "!D&!CLK_N&IQ";
            value : 0.0250591000;
        }
        leakage_power () {
            when : "!D&CLK_N&!IQ";
            value : 0.0187958000;
        }
        leakage_power () {
            when : "!D&CLK_N&IQ";
            value : 0.0231443000;
        }
        leakage_power () {
            when : "D&!CLK_N&!IQ";
            value : 0.0191654000;
        }
        leakage_power () {
            when : "D&!CLK_N&IQ";
            value : 0.0270022000;
        }
        leakage_power () {
            when : "D&CLK_N&!IQ";
            value : 0.0231902000;
        }
        leakage_power () {
            when : "D&CLK_N&IQ";
            value : 0.0270167000;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0019151500;
            rise_capacitance : 0.0019170700;
            fall_capacitance : 0.0019132300;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK_N&!IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0004828480, 0.0003967340, 0.0002710520, 0.0001444930, 0.0000673905, 0.0000871123, 0.0003033730");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0049424100, 0.0048345900, 0.0047228800, 0.0046438700, 0.0046108500, 0.0046331600, 0.0047944100");
                }
            }
            internal_power () {
                when : "!CLK_N&IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("-0.0002420700, -0.0003280340, -0.0004516970, -0.0005784250, -0.0006525720, -0.0006260400, -0.0003923950");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0057341600, 0.0056274100, 0.0055174800, 0.0054429800, 0.0054212400, 0.0054693900, 0.0056911400");
                }
            }
            internal_power () {
                when : "CLK_N&!IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0142011000, 0.0141204000, 0.0140321000, 0.0140390000, 0.0144441000, 0.0158513000, 0.0191701000");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0176948000, 0.0176336000, 0.0175589000, 0.0174677000, 0.0173703000, 0.0173075000, 0.0174222000");
                }
            }
            internal_power () {
                when : "CLK_N&IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0125200000, 0.0124293000, 0.0123137000, 0.0122595000, 0.0125200000, 0.0135912000, 0.0161332000");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0184630000, 0.0184013000, 0.0183267000, 0.0182380000, 0.0181413000, 0.0180805000, 0.0182013000");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.2480470000, 0.2968750000, 0.5039060000", \
                           "0.2500000000, 0.2968750000, 0.5039060000", \
                           "0.4667970000, 0.5117190000, 0.7089840000");
                }
                fall_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.2246090000, 0.2773440000, 0.5117190000", \
                           "0.1875000000, 0.2382810000, 0.4687500000", \
                           "0.0859375000, 0.1406250000, 0.3476560000");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("-0.1269530000, -0.1738280000, -0.3691410000", \
                           "-0.1972660000, -0.2441410000, -0.4414060000", \
                           "-0.4472660000, -0.4921880000, -0.6875000000");
                }
                fall_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("-0.0722656000, -0.1250000000, -0.3164060000", \
                           "-0.0781250000, -0.1289060000, -0.3261720000", \
                           "0.0449219000, -0.0195312000, -0.2343750000");
                }
            }
        }
        pin ("CLK_N") {
            direction : "input";
            clock : "true";
            capacitance : 0.0041891000;
            rise_capacitance : 0.0042005200;
            fall_capacitance : 0.0041776800;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0002776060, 0.0002368780, 0.0001604450, 0.0000367446, -0.0001129090, -0.0002264700, -0.0002364680");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0104580000, 0.0103225000, 0.0101466000, 0.0099823900, 0.0098860200, 0.0098462800, 0.0098827900");
                }
            }
            internal_power () {
                when : "!D&IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0143546000, 0.0143641000, 0.0143848000, 0.0144457000, 0.0145674000, 0.0147980000, 0.0152566000");
                }
            }
            internal_power () {
                when : "D&!IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0139165000, 0.0138619000, 0.0137828000, 0.0137549000, 0.0140899000, 0.0157402000, 0.0198682000");
                }
            }
            internal_power () {
                when : "D&IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("-0.0002310260, -0.0002729630, -0.0003508520, -0.0004733960, -0.0006155820, -0.0007194960, -0.0007085370");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0104523000, 0.0103087000, 0.0101275000, 0.0099675400, 0.0098770700, 0.0098411300, 0.0098814400");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_clock") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.2167970000, 0.2656250000, 0.6386720000");
                }
                fall_constraint ("constraint_clock") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.3222660000, 0.3671880000, 0.8867190000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1760000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK_N";
                rise_power ("energy_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0272570000, 0.0273062000, 0.0274103000, 0.0275798000, 0.0277720000, 0.0278852000, 0.0278802000", \
                           "0.0270517000, 0.0271016000, 0.0272029000, 0.0273652000, 0.0275400000, 0.0276015000, 0.0274482000", \
                           "0.0266595000, 0.0267977000, 0.0268985000, 0.0270615000, 0.0272363000, 0.0272974000, 0.0271443000", \
                           "0.0263692000, 0.0264760000, 0.0265770000, 0.0267391000, 0.0269135000, 0.0269758000, 0.0268213000", \
                           "0.0261354000, 0.0262073000, 0.0263082000, 0.0264699000, 0.0266432000, 0.0267045000, 0.0265529000", \
                           "0.0258891000, 0.0259399000, 0.0260386000, 0.0261967000, 0.0263659000, 0.0264305000, 0.0262820000", \
                           "0.0257986000, 0.0258411000, 0.0259319000, 0.0260709000, 0.0262336000, 0.0263181000, 0.0261922000");
                }
                fall_power ("energy_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0308526000, 0.0308403000, 0.0311099000, 0.0307606000, 0.0293849000, 0.0253870000, 0.0146093000", \
                           "0.0305812000, 0.0307530000, 0.0303002000, 0.0287725000, 0.0243289000, 0.0121704000, -0.0202498000", \
                           "0.0305710000, 0.0305565000, 0.0301032000, 0.0285747000, 0.0241311000, 0.0119726000, -0.0204476000", \
                           "0.0304478000, 0.0303936000, 0.0299388000, 0.0284103000, 0.0239659000, 0.0118077000, -0.0206123000", \
                           "0.0304385000, 0.0303467000, 0.0298907000, 0.0283623000, 0.0239180000, 0.0117602000, -0.0206596000", \
                           "0.0306684000, 0.0305511000, 0.0300917000, 0.0285635000, 0.0241198000, 0.0119618000, -0.0204573000", \
                           "0.0310402000, 0.0309038000, 0.0304353000, 0.0289046000, 0.0244634000, 0.0123086000, -0.0201074000");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.4016700000, 0.4134500000, 0.4410700000, 0.5055100000, 0.6656500000, 1.0872300000, 2.2057200000", \
                           "0.4059200000, 0.4176900000, 0.4453100000, 0.5097500000, 0.6699000000, 1.0914900000, 2.2099700000", \
                           "0.4175100000, 0.4292800000, 0.4569100000, 0.5213400000, 0.6815000000, 1.1030700000, 2.2215600000", \
                           "0.4486700000, 0.4604500000, 0.4880700000, 0.5525000000, 0.7126500000, 1.1342300000, 2.2527200000", \
                           "0.5266100000, 0.5383900000, 0.5660200000, 0.6304500000, 0.7905800000, 1.2121700000, 2.3306600000", \
                           "0.7092200000, 0.7210000000, 0.7486400000, 0.8130500000, 0.9731600000, 1.3947700000, 2.5132900000", \
                           "1.0636000000, 1.0757300000, 1.1038900000, 1.1686200000, 1.3287900000, 1.7505200000, 2.8691700000");
                }
                cell_fall ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.4344700000, 0.4424000000, 0.4599200000, 0.4963400000, 0.5763400000, 0.7787200000, 1.3149300000", \
                           "0.4386600000, 0.4466000000, 0.4641100000, 0.5005400000, 0.5805300000, 0.7829100000, 1.3191200000", \
                           "0.4509100000, 0.4588300000, 0.4763500000, 0.5127700000, 0.5927700000, 0.7951500000, 1.3313600000", \
                           "0.4839700000, 0.4918900000, 0.5093900000, 0.5458100000, 0.6258000000, 0.8281800000, 1.3643900000", \
                           "0.5662400000, 0.5741700000, 0.5916900000, 0.6281100000, 0.7081100000, 0.9104900000, 1.4467000000", \
                           "0.7574700000, 0.7654000000, 0.7829200000, 0.8193500000, 0.8993500000, 1.1017300000, 1.6379400000", \
                           "1.1074600000, 1.1154000000, 1.1329500000, 1.1694400000, 1.2495000000, 1.4519200000, 1.9881400000");
                }
                rise_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0450400000, 0.0556500000, 0.0842900000, 0.1637300000, 0.3819800000, 0.9724900000, 2.5452300000", \
                           "0.0450700000, 0.0556500000, 0.0843200000, 0.1637400000, 0.3819800000, 0.9724900000, 2.5452200000", \
                           "0.0451000000, 0.0556700000, 0.0842600000, 0.1637300000, 0.3819800000, 0.9724900000, 2.5452200000", \
                           "0.0451000000, 0.0556700000, 0.0843600000, 0.1637300000, 0.3819500000, 0.9724900000, 2.5452300000", \
                           "0.0451100000, 0.0556500000, 0.0842900000, 0.1637300000, 0.3819800000, 0.9724900000, 2.5452300000", \
                           "0.0451800000, 0.0557600000, 0.0843500000, 0.1637800000, 0.3819700000, 0.9724800000, 2.5452300000", \
                           "0.0474800000, 0.0578900000, 0.0860800000, 0.1645000000, 0.3821700000, 0.9725300000, 2.5452200000");
                }
                fall_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0288900000, 0.0345800000, 0.0487300000, 0.0844000000, 0.1790500000, 0.4438000000, 1.1582500000", \
                           "0.0288900000, 0.0345900000, 0.0487200000, 0.0843600000, 0.1790800000, 0.4438100000, 1.1582500000", \
                           "0.0288900000, 0.0345700000, 0.0487100000, 0.0843500000, 0.1790500000, 0.4438100000, 1.1582400000", \
                           "0.0288900000, 0.0345800000, 0.0487300000, 0.0843200000, 0.1790500000, 0.4438300000, 1.1582400000", \
                           "0.0288900000, 0.0345800000, 0.0487100000, 0.0843400000, 0.1790400000, 0.4438300000, 1.1582500000", \
                           "0.0289000000, 0.0345900000, 0.0487100000, 0.0843600000, 0.1790600000, 0.4438200000, 1.1582500000", \
                           "0.0289900000, 0.0346900000, 0.0488300000, 0.0844900000, 0.1791800000, 0.4438200000, 1.1582400000");
                }
            }
        }
    }
    cell ("fidmux__dfp_1") {
        area : 20.7792000000;
        cell_footprint : "fidmux__dfp";
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        cell_leakage_power : 0.0225081000;
        leakage_power () {
            when : "!D&!CLK&!IQ";
            value : 0.0177404000;
        }
        leakage_power () {
            when : "!D&!CLK&IQ";
            value : 0.0220802000;
        }
        leakage_power () {
            when : "!D&CLK&!IQ";
            value : 0.0177558000;
        }
        leakage_power () {
            when : "!D&CLK&IQ";
            value : 0.0261147000;
        }
        leakage_power () {
            when : "D&!CLK&!IQ";
            value : 0.0221338000;
        }
        leakage_power () {
            when : "D&!CLK&IQ";
            value : 0.0259607000;
        }
        leakage_power () {
            when : "D&CLK&!IQ";
            value : 0.0202209000;
        }
        leakage_power () {
            when : "D&CLK&IQ";
            value : 0.0280583000;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0019186450;
            rise_capacitance : 0.0019203500;
            fall_capacitance : 0.0019169400;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK&!IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0155107000, 0.0154318000, 0.0153433000, 0.0153428000, 0.0157161000, 0.0170829000, 0.0203709000");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0165277000, 0.0164652000, 0.0163899000, 0.0162950000, 0.0161884000, 0.0161122000, 0.0162066000");
                }
            }
            internal_power () {
                when : "!CLK&IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0140455000, 0.0139595000, 0.0138514000, 0.0138057000, 0.0140709000, 0.0151887000, 0.0178979000");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0173201000, 0.0172582000, 0.0171830000, 0.0170917000, 0.0169890000, 0.0169268000, 0.0170498000");
                }
            }
            internal_power () {
                when : "CLK&!IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0005797120, 0.0004942440, 0.0003705600, 0.0002447150, 0.0001658630, 0.0001840690, 0.0003980680");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0048396100, 0.0047325600, 0.0046207800, 0.0045402200, 0.0045043600, 0.0045222800, 0.0046741400");
                }
            }
            internal_power () {
                when : "CLK&IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("-0.0001456420, -0.0002306050, -0.0003533360, -0.0004785910, -0.0005551290, -0.0005299140, -0.0002966780");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0056406200, 0.0055339700, 0.0054240100, 0.0053480200, 0.0053257700, 0.0053737700, 0.0055949000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.2363280000, 0.2832030000, 0.4843750000", \
                           "0.1855470000, 0.2304690000, 0.4335940000", \
                           "0.1054690000, 0.1542970000, 0.3437500000");
                }
                fall_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.3320310000, 0.3847660000, 0.6230470000", \
                           "0.3359380000, 0.3886720000, 0.6250000000", \
                           "0.4863280000, 0.5390620000, 0.7734380000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("-0.0488281000, -0.0957031000, -0.2558590000", \
                           "-0.0253906000, -0.0761719000, -0.2363280000", \
                           "-0.0156250000, -0.0644531000, -0.2363280000");
                }
                fall_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("-0.1660160000, -0.2187500000, -0.4472660000", \
                           "-0.1992190000, -0.2500000000, -0.4785160000", \
                           "-0.3671880000, -0.4160160000, -0.6484380000");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0041034100;
            rise_capacitance : 0.0041080800;
            fall_capacitance : 0.0040987400;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("-0.0002555940, -0.0002976840, -0.0003770820, -0.0005031810, -0.0006500010, -0.0007500170, -0.0007347830");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0103157000, 0.0101710000, 0.0099869300, 0.0098252200, 0.0097278500, 0.0096812000, 0.0096947900");
                }
            }
            internal_power () {
                when : "!D&IQ";
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0229473000, 0.0227258000, 0.0224036000, 0.0220707000, 0.0218238000, 0.0215538000, 0.0214646000");
                }
            }
            internal_power () {
                when : "D&!IQ";
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0271913000, 0.0270432000, 0.0268816000, 0.0267988000, 0.0269028000, 0.0273752000, 0.0285393000");
                }
            }
            internal_power () {
                when : "D&IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0000146244, -0.0000280184, -0.0001065470, -0.0002311650, -0.0003751150, -0.0004766160, -0.0004606840");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0105279000, 0.0103909000, 0.0102116000, 0.0100502000, 0.0099552100, 0.0099146000, 0.0099485400");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_clock") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.1796880000, 0.2304690000, 0.6328120000");
                }
                fall_constraint ("constraint_clock") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.3906250000, 0.4140620000, 0.8203120000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1760000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0181931000, 0.0182390000, 0.0183436000, 0.0184920000, 0.0186383000, 0.0186471000, 0.0183584000", \
                           "0.0181844000, 0.0182352000, 0.0183165000, 0.0184279000, 0.0184752000, 0.0182153000, 0.0172020000", \
                           "0.0181330000, 0.0182471000, 0.0183280000, 0.0184391000, 0.0184865000, 0.0182253000, 0.0172129000", \
                           "0.0182344000, 0.0183233000, 0.0184049000, 0.0185163000, 0.0185642000, 0.0183032000, 0.0172898000", \
                           "0.0183707000, 0.0184323000, 0.0185130000, 0.0186250000, 0.0186727000, 0.0184119000, 0.0173983000", \
                           "0.0185819000, 0.0186236000, 0.0187066000, 0.0188191000, 0.0188666000, 0.0186046000, 0.0175892000", \
                           "0.0189946000, 0.0190364000, 0.0191178000, 0.0192308000, 0.0192784000, 0.0190157000, 0.0180003000");
                }
                fall_power ("energy_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0179924000, 0.0182349000, 0.0186401000, 0.0189789000, 0.0190430000, 0.0187826000, 0.0179308000", \
                           "0.0179933000, 0.0182179000, 0.0185967000, 0.0189213000, 0.0189831000, 0.0187226000, 0.0178709000", \
                           "0.0179839000, 0.0181774000, 0.0185088000, 0.0188059000, 0.0188653000, 0.0186044000, 0.0177523000", \
                           "0.0180142000, 0.0181612000, 0.0184222000, 0.0186746000, 0.0187268000, 0.0184670000, 0.0176159000", \
                           "0.0185247000, 0.0186277000, 0.0188208000, 0.0190256000, 0.0190702000, 0.0188124000, 0.0179615000", \
                           "0.0199654000, 0.0200452000, 0.0201986000, 0.0203717000, 0.0204182000, 0.0201738000, 0.0193287000", \
                           "0.0231635000, 0.0232324000, 0.0233637000, 0.0235184000, 0.0235721000, 0.0233510000, 0.0225195000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.3778200000, 0.3896200000, 0.4172900000, 0.4817200000, 0.6418400000, 1.0634500000, 2.1819800000", \
                           "0.3835100000, 0.3953000000, 0.4229700000, 0.4874100000, 0.6475300000, 1.0691300000, 2.1876600000", \
                           "0.3969000000, 0.4086900000, 0.4363500000, 0.5008000000, 0.6609200000, 1.0825200000, 2.2010400000", \
                           "0.4285700000, 0.4403800000, 0.4680400000, 0.5324800000, 0.6926000000, 1.1142000000, 2.2327300000", \
                           "0.5024400000, 0.5142500000, 0.5419200000, 0.6063500000, 0.7664800000, 1.1880800000, 2.3066100000", \
                           "0.6234200000, 0.6352000000, 0.6628400000, 0.7272900000, 0.8874000000, 1.3090000000, 2.4275200000", \
                           "0.7781500000, 0.7899300000, 0.8175900000, 0.8820100000, 1.0421400000, 1.4637300000, 2.5822500000");
                }
                cell_fall ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.2397000000, 0.2476300000, 0.2651900000, 0.3016300000, 0.3815700000, 0.5839000000, 1.1200900000", \
                           "0.2449100000, 0.2528400000, 0.2704000000, 0.3068500000, 0.3867900000, 0.5891200000, 1.1253100000", \
                           "0.2578700000, 0.2658000000, 0.2833600000, 0.3198000000, 0.3997600000, 0.6020800000, 1.1382700000", \
                           "0.2891600000, 0.2970900000, 0.3146400000, 0.3510700000, 0.4310100000, 0.6333600000, 1.1695500000", \
                           "0.3638600000, 0.3717700000, 0.3892900000, 0.4257000000, 0.5056700000, 0.7080300000, 1.2442300000", \
                           "0.5133400000, 0.5213100000, 0.5389100000, 0.5754300000, 0.6556100000, 0.8580300000, 1.3942400000", \
                           "0.7935100000, 0.8015900000, 0.8193600000, 0.8561700000, 0.9365500000, 1.1391200000, 1.6753900000");
                }
                rise_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0452900000, 0.0558600000, 0.0845100000, 0.1638000000, 0.3819800000, 0.9725000000, 2.5452400000", \
                           "0.0452900000, 0.0558500000, 0.0845100000, 0.1638200000, 0.3819700000, 0.9724900000, 2.5452400000", \
                           "0.0452900000, 0.0558500000, 0.0845200000, 0.1638200000, 0.3819700000, 0.9724900000, 2.5452300000", \
                           "0.0452900000, 0.0558700000, 0.0845100000, 0.1638200000, 0.3819800000, 0.9724900000, 2.5452400000", \
                           "0.0452600000, 0.0558300000, 0.0843900000, 0.1637600000, 0.3819700000, 0.9724900000, 2.5452300000", \
                           "0.0452000000, 0.0557800000, 0.0844200000, 0.1637800000, 0.3819800000, 0.9724900000, 2.5452300000", \
                           "0.0452100000, 0.0557800000, 0.0844600000, 0.1637400000, 0.3819600000, 0.9724800000, 2.5452400000");
                }
                fall_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0287500000, 0.0344400000, 0.0485600000, 0.0841500000, 0.1789700000, 0.4438400000, 1.1582400000", \
                           "0.0287700000, 0.0344400000, 0.0485500000, 0.0842500000, 0.1790000000, 0.4438300000, 1.1582500000", \
                           "0.0287700000, 0.0344400000, 0.0485800000, 0.0841700000, 0.1789900000, 0.4438400000, 1.1582400000", \
                           "0.0287900000, 0.0344800000, 0.0486000000, 0.0841700000, 0.1790700000, 0.4438300000, 1.1582400000", \
                           "0.0288200000, 0.0344900000, 0.0486200000, 0.0843000000, 0.1790200000, 0.4438300000, 1.1582400000", \
                           "0.0292600000, 0.0349400000, 0.0489800000, 0.0845700000, 0.1792000000, 0.4438400000, 1.1582400000", \
                           "0.0300800000, 0.0357300000, 0.0497300000, 0.0851600000, 0.1794700000, 0.4439200000, 1.1582600000");
                }
            }
        }
    }
}
