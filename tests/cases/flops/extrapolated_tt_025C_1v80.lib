/* fidmux__dfn_1 and fidmux__dfp_1 of lib/fidmux__tt_025C_1v80.lib at commit 00872c8, whose setup, hold and width tables end at 0.651 ns while CLK, CLK_N and D accept 1.5 ns */
library ("fidmux__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        voltage : 1.8000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_voltage : 1.8000000000;
    nom_temperature : 25.0000000000;
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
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
        cell_leakage_power : 0.0158577625;
        leakage_power () {
            when : "!D&!CLK_N&!IQ";
            value : 0.0097123000;
        }
        leakage_power () {
            when : "!D&!CLK_N&IQ";
            value : 0.0114272000;
        }
        leakage_power () {
            when : "!D&CLK_N&!IQ";
            value : 0.0217640000;
        }
        leakage_power () {
            when : "!D&CLK_N&IQ";
            value : 0.0139254000;
        }
        leakage_power () {
            when : "D&!CLK_N&!IQ";
            value : 0.0163489000;
        }
        leakage_power () {
            when : "D&!CLK_N&IQ";
            value : 0.0179463000;
        }
        leakage_power () {
            when : "D&CLK_N&!IQ";
            value : 0.0218464000;
        }
        leakage_power () {
            when : "D&CLK_N&IQ";
            value : 0.0138916000;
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
            capacitance : 0.0019571750;
            rise_capacitance : 0.0019573000;
            fall_capacitance : 0.0019570500;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK_N&!IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0004180340, 0.0002791000, 0.0001188790, 0.0000023536, 0.0000263249, 0.0003540910, 0.0014385300");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0060965200, 0.0059370300, 0.0058281500, 0.0058026800, 0.0058839100, 0.0062222400, 0.0072297400");
                }
            }
            internal_power () {
                when : "!CLK_N&IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("-0.0005032130, -0.0006422710, -0.0008018080, -0.0009192600, -0.0008927890, -0.0005608530, 0.0005357330");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0070414500, 0.0068829500, 0.0067746500, 0.0067502700, 0.0068350600, 0.0071816200, 0.0082102100");
                }
            }
            internal_power () {
                when : "CLK_N&!IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0173768000, 0.0172693000, 0.0172220000, 0.0175091000, 0.0187014000, 0.0216979000, 0.0282374000");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0224090000, 0.0223084000, 0.0221897000, 0.0220657000, 0.0219857000, 0.0221828000, 0.0230523000");
                }
            }
            internal_power () {
                when : "CLK_N&IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0162828000, 0.0161739000, 0.0161259000, 0.0164108000, 0.0175977000, 0.0205831000, 0.0270966000");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0233712000, 0.0232720000, 0.0231537000, 0.0230310000, 0.0229530000, 0.0231519000, 0.0240235000");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.1445310000, 0.1835940000, 0.3281250000", \
                           "0.1542970000, 0.1933590000, 0.3320310000", \
                           "0.3105470000, 0.3476560000, 0.4804690000");
                }
                fall_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.1308590000, 0.1816410000, 0.3847660000", \
                           "0.1113280000, 0.1621090000, 0.3535160000", \
                           "0.0097656200, 0.0585938000, 0.2285160000");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("-0.0742188000, -0.1132810000, -0.2421880000", \
                           "-0.1308590000, -0.1699220000, -0.2988280000", \
                           "-0.2988280000, -0.3359380000, -0.4707030000");
                }
                fall_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("-0.0527344000, -0.1035160000, -0.2617190000", \
                           "-0.0488281000, -0.0996094000, -0.2656250000", \
                           "0.0468750000, -0.0058593800, -0.1718750000");
                }
            }
        }
        pin ("CLK_N") {
            direction : "input";
            clock : "true";
            capacitance : 0.0042712900;
            rise_capacitance : 0.0042799100;
            fall_capacitance : 0.0042626700;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0002905500, 0.0002071890, 0.0000700033, -0.0001064350, -0.0002442350, -0.0001850360, 0.0003508220");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0130985000, 0.0128510000, 0.0126141000, 0.0124714000, 0.0124428000, 0.0125884000, 0.0131079000");
                }
            }
            internal_power () {
                when : "!D&IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0183457000, 0.0183334000, 0.0183651000, 0.0184904000, 0.0187289000, 0.0193398000, 0.0207485000");
                }
            }
            internal_power () {
                when : "D&!IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0171612000, 0.0170726000, 0.0170099000, 0.0171895000, 0.0185066000, 0.0221923000, 0.0305972000");
                }
            }
            internal_power () {
                when : "D&IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("-0.0004728720, -0.0005573090, -0.0006943380, -0.0008653540, -0.0009972320, -0.0009302870, -0.0003789080");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0131530000, 0.0128977000, 0.0126682000, 0.0125370000, 0.0125149000, 0.0126735000, 0.0132058000");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_clock") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.1269530000, 0.1777340000, 0.4101560000");
                }
                fall_constraint ("constraint_clock") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.1835940000, 0.2539060000, 0.6445310000");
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
                    values ("0.0337225000, 0.0339036000, 0.0341840000, 0.0344388000, 0.0346730000, 0.0348384000, 0.0349123000", \
                           "0.0333743000, 0.0335355000, 0.0337908000, 0.0340324000, 0.0342606000, 0.0344236000, 0.0344935000", \
                           "0.0330255000, 0.0331589000, 0.0333772000, 0.0336012000, 0.0338247000, 0.0339804000, 0.0340446000", \
                           "0.0327875000, 0.0328858000, 0.0330588000, 0.0332687000, 0.0334902000, 0.0336345000, 0.0336925000", \
                           "0.0326060000, 0.0326746000, 0.0328092000, 0.0330150000, 0.0332454000, 0.0333813000, 0.0334267000", \
                           "0.0326828000, 0.0327370000, 0.0328384000, 0.0330323000, 0.0332878000, 0.0334507000, 0.0334992000", \
                           "0.0336228000, 0.0336627000, 0.0337507000, 0.0339066000, 0.0341625000, 0.0343867000, 0.0344746000");
                }
                fall_power ("energy_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0384699000, 0.0388712000, 0.0394284000, 0.0398205000, 0.0400152000, 0.0400941000, 0.0400952000", \
                           "0.0383488000, 0.0386935000, 0.0391834000, 0.0395503000, 0.0397430000, 0.0398221000, 0.0398232000", \
                           "0.0383421000, 0.0386079000, 0.0390036000, 0.0393397000, 0.0395292000, 0.0396071000, 0.0396080000", \
                           "0.0385691000, 0.0387479000, 0.0390455000, 0.0393472000, 0.0395329000, 0.0396101000, 0.0396107000", \
                           "0.0391782000, 0.0393024000, 0.0395391000, 0.0398178000, 0.0399980000, 0.0400734000, 0.0400737000", \
                           "0.0405214000, 0.0406338000, 0.0408520000, 0.0411189000, 0.0412938000, 0.0413683000, 0.0413689000", \
                           "0.0427439000, 0.0428519000, 0.0430627000, 0.0433213000, 0.0434943000, 0.0435686000, 0.0435692000");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.2379000000, 0.2457700000, 0.2646500000, 0.3102900000, 0.4258000000, 0.7305100000, 1.5388500000", \
                           "0.2414500000, 0.2493200000, 0.2681800000, 0.3138400000, 0.4293400000, 0.7340600000, 1.5423900000", \
                           "0.2525200000, 0.2603900000, 0.2792600000, 0.3249200000, 0.4404100000, 0.7451200000, 1.5534600000", \
                           "0.2825200000, 0.2903900000, 0.3092600000, 0.3549200000, 0.4704000000, 0.7751200000, 1.5834700000", \
                           "0.3557000000, 0.3635700000, 0.3824400000, 0.4280800000, 0.5435600000, 0.8482900000, 1.6566400000", \
                           "0.5043600000, 0.5123500000, 0.5313600000, 0.5770000000, 0.6925100000, 0.9973100000, 1.8057500000", \
                           "0.7513600000, 0.7598300000, 0.7794100000, 0.8253500000, 0.9408800000, 1.2456200000, 2.0542000000");
                }
                cell_fall ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.2587700000, 0.2642800000, 0.2762900000, 0.3008800000, 0.3540100000, 0.4871900000, 0.8397900000", \
                           "0.2626600000, 0.2681800000, 0.2801800000, 0.3047700000, 0.3579000000, 0.4910900000, 0.8436900000", \
                           "0.2749200000, 0.2804300000, 0.2924400000, 0.3170200000, 0.3701500000, 0.5033300000, 0.8559300000", \
                           "0.3070900000, 0.3126000000, 0.3246100000, 0.3492000000, 0.4023300000, 0.5355100000, 0.8881100000", \
                           "0.3843900000, 0.3899000000, 0.4019100000, 0.4265100000, 0.4796400000, 0.6128200000, 0.9654100000", \
                           "0.5318000000, 0.5373200000, 0.5493300000, 0.5739300000, 0.6270700000, 0.7602600000, 1.1128600000", \
                           "0.7701700000, 0.7756900000, 0.7877400000, 0.8123900000, 0.8655800000, 0.9988500000, 1.3515900000");
                }
                rise_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0291100000, 0.0366700000, 0.0577800000, 0.1170600000, 0.2778100000, 0.7105000000, 1.8620700000", \
                           "0.0291100000, 0.0367300000, 0.0577800000, 0.1170200000, 0.2778500000, 0.7104900000, 1.8620600000", \
                           "0.0291200000, 0.0366800000, 0.0578000000, 0.1169800000, 0.2778200000, 0.7104900000, 1.8620600000", \
                           "0.0291200000, 0.0366900000, 0.0577900000, 0.1169900000, 0.2778200000, 0.7105000000, 1.8620700000", \
                           "0.0291300000, 0.0367600000, 0.0578300000, 0.1170600000, 0.2778600000, 0.7105000000, 1.8620600000", \
                           "0.0300700000, 0.0375600000, 0.0583500000, 0.1173900000, 0.2779200000, 0.7105100000, 1.8620700000", \
                           "0.0331100000, 0.0402600000, 0.0602800000, 0.1183000000, 0.2781400000, 0.7104200000, 1.8620600000");
                }
                fall_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0196400000, 0.0233700000, 0.0325900000, 0.0556700000, 0.1167900000, 0.2878700000, 0.7511000000", \
                           "0.0196300000, 0.0233600000, 0.0326000000, 0.0556900000, 0.1167900000, 0.2878700000, 0.7511000000", \
                           "0.0196300000, 0.0233700000, 0.0325900000, 0.0557000000, 0.1167500000, 0.2878700000, 0.7511000000", \
                           "0.0196300000, 0.0233600000, 0.0326000000, 0.0556500000, 0.1167500000, 0.2878600000, 0.7511000000", \
                           "0.0196400000, 0.0233600000, 0.0326000000, 0.0556800000, 0.1168100000, 0.2878600000, 0.7510900000", \
                           "0.0196800000, 0.0234100000, 0.0326100000, 0.0556500000, 0.1168700000, 0.2878700000, 0.7510900000", \
                           "0.0198000000, 0.0235300000, 0.0327600000, 0.0557800000, 0.1169100000, 0.2879900000, 0.7512300000");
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
        cell_leakage_power : 0.0158571438;
        leakage_power () {
            when : "!D&!CLK&!IQ";
            value : 0.0177653000;
        }
        leakage_power () {
            when : "!D&!CLK&IQ";
            value : 0.0099272100;
        }
        leakage_power () {
            when : "!D&CLK&!IQ";
            value : 0.0137087000;
        }
        leakage_power () {
            when : "!D&CLK&IQ";
            value : 0.0154237000;
        }
        leakage_power () {
            when : "D&!CLK&!IQ";
            value : 0.0178495000;
        }
        leakage_power () {
            when : "D&!CLK&IQ";
            value : 0.0098936400;
        }
        leakage_power () {
            when : "D&CLK&!IQ";
            value : 0.0203462000;
        }
        leakage_power () {
            when : "D&CLK&IQ";
            value : 0.0219429000;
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
            capacitance : 0.0019607050;
            rise_capacitance : 0.0019609800;
            fall_capacitance : 0.0019604300;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!CLK&!IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0190905000, 0.0189827000, 0.0189283000, 0.0191870000, 0.0203337000, 0.0232909000, 0.0298235000");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0208740000, 0.0207712000, 0.0206516000, 0.0205225000, 0.0204342000, 0.0206272000, 0.0214915000");
                }
            }
            internal_power () {
                when : "!CLK&IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0179859000, 0.0178766000, 0.0178209000, 0.0180746000, 0.0192110000, 0.0221492000, 0.0286350000");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0218177000, 0.0217149000, 0.0215937000, 0.0214638000, 0.0213713000, 0.0215522000, 0.0223894000");
                }
            }
            internal_power () {
                when : "CLK&!IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0005378580, 0.0004011480, 0.0002412170, 0.0001236470, 0.0001459300, 0.0004707530, 0.0015503300");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0059752600, 0.0058174400, 0.0057079300, 0.0056798300, 0.0057590200, 0.0060942500, 0.0070969800");
                }
            }
            internal_power () {
                when : "CLK&IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("-0.0003824900, -0.0005187360, -0.0006786590, -0.0007962840, -0.0007712930, -0.0004410020, 0.0006551390");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0069255200, 0.0067683000, 0.0066584500, 0.0066317400, 0.0067168000, 0.0070617500, 0.0080900000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.1347660000, 0.1738280000, 0.3144530000", \
                           "0.0976562000, 0.1367190000, 0.2773440000", \
                           "0.0917969000, 0.1289060000, 0.2500000000");
                }
                fall_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.1933590000, 0.2441410000, 0.4472660000", \
                           "0.2050780000, 0.2558590000, 0.4570310000", \
                           "0.2832030000, 0.3320310000, 0.5253910000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("-0.0292969000, -0.0683594000, -0.1601560000", \
                           "-0.0214844000, -0.0605469000, -0.1582030000", \
                           "-0.0546875000, -0.0917969000, -0.1953120000");
                }
                fall_constraint ("constraint_clock_data") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    index_2 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("-0.0898438000, -0.1406250000, -0.3183590000", \
                           "-0.1035160000, -0.1542970000, -0.3339840000", \
                           "-0.2011720000, -0.2500000000, -0.4394530000");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0041769150;
            rise_capacitance : 0.0041777700;
            fall_capacitance : 0.0041760600;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!D&!IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("-0.0005129140, -0.0005996220, -0.0007394020, -0.0009176090, -0.0010476300, -0.0009764900, -0.0004165110");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0129893000, 0.0127321000, 0.0124973000, 0.0123624000, 0.0123379000, 0.0124871000, 0.0129990000");
                }
            }
            internal_power () {
                when : "!D&IQ";
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0295322000, 0.0290803000, 0.0286053000, 0.0282614000, 0.0279889000, 0.0279975000, 0.0289727000");
                }
            }
            internal_power () {
                when : "D&!IQ";
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0339224000, 0.0336564000, 0.0334700000, 0.0335067000, 0.0339631000, 0.0353768000, 0.0377873000");
                }
            }
            internal_power () {
                when : "D&IQ";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("-0.0000801243, -0.0001655750, -0.0003047760, -0.0004807070, -0.0006194050, -0.0005651270, -0.0000427555");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0138735000, 0.0136243000, 0.0133894000, 0.0132514000, 0.0132218000, 0.0133704000, 0.0138937000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_clock") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.0976562000, 0.1640620000, 0.4101560000");
                }
                fall_constraint ("constraint_clock") {
                    index_1 ("0.0100000000, 0.1224000000, 0.6510000000");
                    values ("0.2246090000, 0.2695310000, 0.5996090000");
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
                    values ("0.0228392000, 0.0229752000, 0.0231996000, 0.0234243000, 0.0236433000, 0.0238031000, 0.0238774000", \
                           "0.0228585000, 0.0229843000, 0.0231948000, 0.0234146000, 0.0236312000, 0.0237892000, 0.0238604000", \
                           "0.0229807000, 0.0230899000, 0.0232780000, 0.0234892000, 0.0237062000, 0.0238567000, 0.0239259000", \
                           "0.0231927000, 0.0232761000, 0.0234294000, 0.0236356000, 0.0238565000, 0.0239993000, 0.0240592000", \
                           "0.0234379000, 0.0235011000, 0.0236275000, 0.0238339000, 0.0240770000, 0.0242112000, 0.0242509000", \
                           "0.0240142000, 0.0240738000, 0.0242004000, 0.0244148000, 0.0246752000, 0.0248383000, 0.0248627000", \
                           "0.0253806000, 0.0254407000, 0.0255621000, 0.0257679000, 0.0260449000, 0.0262439000, 0.0262937000");
                }
                fall_power ("energy_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0231838000, 0.0233160000, 0.0235738000, 0.0238715000, 0.0240400000, 0.0240910000, 0.0240040000", \
                           "0.0230827000, 0.0232134000, 0.0234700000, 0.0237673000, 0.0239360000, 0.0239874000, 0.0239003000", \
                           "0.0229441000, 0.0230724000, 0.0233232000, 0.0236171000, 0.0237854000, 0.0238381000, 0.0237516000", \
                           "0.0231747000, 0.0232958000, 0.0235353000, 0.0238197000, 0.0239913000, 0.0240470000, 0.0239606000", \
                           "0.0244807000, 0.0245901000, 0.0248088000, 0.0250819000, 0.0252654000, 0.0253337000, 0.0252495000", \
                           "0.0278378000, 0.0279349000, 0.0281280000, 0.0283877000, 0.0285894000, 0.0286809000, 0.0286009000", \
                           "0.0354074000, 0.0354902000, 0.0356602000, 0.0359044000, 0.0361224000, 0.0362456000, 0.0361672000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.2157200000, 0.2236100000, 0.2425100000, 0.2881700000, 0.4036500000, 0.7083800000, 1.5167600000", \
                           "0.2207000000, 0.2285900000, 0.2474800000, 0.2931400000, 0.4086100000, 0.7133500000, 1.5217300000", \
                           "0.2325300000, 0.2404300000, 0.2593300000, 0.3049900000, 0.4204600000, 0.7252000000, 1.5335700000", \
                           "0.2601700000, 0.2680700000, 0.2869700000, 0.3326300000, 0.4481000000, 0.7528300000, 1.5612100000", \
                           "0.3125900000, 0.3204800000, 0.3393800000, 0.3850300000, 0.5005100000, 0.8052200000, 1.6135900000", \
                           "0.3635500000, 0.3714400000, 0.3903200000, 0.4359700000, 0.5514400000, 0.8561600000, 1.6645300000", \
                           "0.3987900000, 0.4066800000, 0.4255800000, 0.4712000000, 0.5867100000, 0.8914300000, 1.6998000000");
                }
                cell_fall ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.1462300000, 0.1517100000, 0.1637200000, 0.1883000000, 0.2413700000, 0.3745300000, 0.7271000000", \
                           "0.1509500000, 0.1564300000, 0.1684500000, 0.1930200000, 0.2460900000, 0.3792500000, 0.7318300000", \
                           "0.1625500000, 0.1680400000, 0.1800400000, 0.2046100000, 0.2576900000, 0.3908500000, 0.7434200000", \
                           "0.1904200000, 0.1958800000, 0.2078700000, 0.2324400000, 0.2855200000, 0.4186900000, 0.7712800000", \
                           "0.2446400000, 0.2501500000, 0.2621900000, 0.2868100000, 0.3399600000, 0.4731400000, 0.8257400000", \
                           "0.3391200000, 0.3446600000, 0.3567600000, 0.3815100000, 0.4348000000, 0.5680500000, 0.9206800000", \
                           "0.5042300000, 0.5098900000, 0.5221700000, 0.5471700000, 0.6006800000, 0.7340300000, 1.0866700000");
                }
                rise_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0293500000, 0.0369100000, 0.0579400000, 0.1170500000, 0.2778500000, 0.7105000000, 1.8620600000", \
                           "0.0293500000, 0.0368800000, 0.0579400000, 0.1170400000, 0.2778900000, 0.7105100000, 1.8620700000", \
                           "0.0293500000, 0.0368700000, 0.0579400000, 0.1170400000, 0.2778500000, 0.7105100000, 1.8620700000", \
                           "0.0293100000, 0.0369000000, 0.0579500000, 0.1170200000, 0.2778900000, 0.7105000000, 1.8620700000", \
                           "0.0292700000, 0.0368200000, 0.0579400000, 0.1170600000, 0.2778600000, 0.7105000000, 1.8620600000", \
                           "0.0292100000, 0.0368100000, 0.0578700000, 0.1170600000, 0.2778600000, 0.7105000000, 1.8620600000", \
                           "0.0292600000, 0.0368500000, 0.0579100000, 0.1171600000, 0.2778500000, 0.7105000000, 1.8620700000");
                }
                fall_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0194300000, 0.0231700000, 0.0324200000, 0.0555600000, 0.1167600000, 0.2878300000, 0.7510900000", \
                           "0.0194300000, 0.0231800000, 0.0324300000, 0.0555600000, 0.1167600000, 0.2878500000, 0.7510900000", \
                           "0.0194400000, 0.0231700000, 0.0324300000, 0.0555600000, 0.1168200000, 0.2878200000, 0.7510900000", \
                           "0.0194600000, 0.0232000000, 0.0324500000, 0.0555900000, 0.1168200000, 0.2878200000, 0.7511000000", \
                           "0.0197300000, 0.0234500000, 0.0326800000, 0.0557300000, 0.1167600000, 0.2878700000, 0.7511000000", \
                           "0.0201100000, 0.0238400000, 0.0330300000, 0.0560100000, 0.1169600000, 0.2879000000, 0.7511100000", \
                           "0.0209700000, 0.0246800000, 0.0337700000, 0.0565400000, 0.1171600000, 0.2879600000, 0.7511000000");
                }
            }
        }
    }
}
