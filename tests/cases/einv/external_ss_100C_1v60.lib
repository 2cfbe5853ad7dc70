/* fidmux__einv_1 of lib/fidmux__ss_100C_1v60.lib at commit 5fd68f2, whose tables of Z are indexed by the load outside the cell */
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
    cell ("fidmux__einv_1") {
        area : 7.9920000000;
        cell_footprint : "fidmux__einv";
        cell_leakage_power : 0.0067528850;
        leakage_power () {
            when : "!A&!TE";
            value : 0.0054565300;
        }
        leakage_power () {
            when : "!A&TE";
            value : 0.0095460800;
        }
        leakage_power () {
            when : "A&!TE";
            value : 0.0052757000;
        }
        leakage_power () {
            when : "A&TE";
            value : 0.0067332300;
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0019887650;
            rise_capacitance : 0.0019958200;
            fall_capacitance : 0.0019817100;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!TE";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("-0.0016986900, -0.0016915000, -0.0016818900, -0.0016737000, -0.0016676800, -0.0016576400, -0.0016408500");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0023636700, 0.0023686100, 0.0023716900, 0.0023758500, 0.0023833400, 0.0023956600, 0.0024123700");
                }
            }
        }
        pin ("TE") {
            direction : "input";
            capacitance : 0.0024625500;
            rise_capacitance : 0.0024755300;
            fall_capacitance : 0.0024495700;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!A";
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0044173900, 0.0043054800, 0.0041730300, 0.0040508500, 0.0039482500, 0.0038829500, 0.0038999500");
                }
            }
            internal_power () {
                when : "A";
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0041822500, 0.0040640900, 0.0039190900, 0.0037921300, 0.0037086100, 0.0036757300, 0.0037226100");
                }
            }
        }
        pin ("Z") {
            direction : "output";
            function : "!A";
            three_state : "!TE";
            capacitance : 0.0026456950;
            rise_capacitance : 0.0026555900;
            fall_capacitance : 0.0026358000;
            max_capacitance : 0.1760000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0058865100, 0.0059570900, 0.0059235700, 0.0061647100, 0.0060873400, 0.0060699600, 0.0060589300", \
                           "0.0056988400, 0.0058105100, 0.0059627000, 0.0060614600, 0.0060866000, 0.0060853100, 0.0060797200", \
                           "0.0054879800, 0.0055867000, 0.0057654200, 0.0059452400, 0.0060377100, 0.0060714400, 0.0060839000", \
                           "0.0053382000, 0.0053993100, 0.0055386800, 0.0057454300, 0.0059231800, 0.0060208900, 0.0060642900", \
                           "0.0053022100, 0.0053257900, 0.0053928500, 0.0055339700, 0.0057380000, 0.0059183300, 0.0060207100", \
                           "0.0054131200, 0.0054071500, 0.0054087000, 0.0054461100, 0.0055602700, 0.0057597500, 0.0059379200", \
                           "0.0058437800, 0.0057981700, 0.0057209100, 0.0056310700, 0.0055767100, 0.0056329200, 0.0058081500");
                }
                fall_power ("energy_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("-0.0000430103, 0.0000084182, 0.0000648544, 0.0001024380, 0.0001074750, 0.0000769464, 0.0001347460", \
                           "-0.0001478880, -0.0000605316, 0.0000451160, 0.0001230360, 0.0001651210, 0.0001824620, 0.0001891470", \
                           "-0.0003366000, -0.0002218560, -0.0000535743, 0.0000896285, 0.0001724200, 0.0002108840, 0.0002255520", \
                           "-0.0005576260, -0.0004511760, -0.0002521390, -0.0000249364, 0.0001264580, 0.0002042630, 0.0002366290", \
                           "-0.0007044350, -0.0006403520, -0.0004884810, -0.0002332090, 0.0000115789, 0.0001564690, 0.0002231280", \
                           "-0.0006564520, -0.0006461210, -0.0005958310, -0.0004379690, -0.0001727440, 0.0000563047, 0.0001815030", \
                           "-0.0002238020, -0.0002713610, -0.0003434660, -0.0003840660, -0.0002887440, -0.0000695112, 0.0001131620");
                }
            }
            internal_power () {
                related_pin : "TE";
                rise_power ("energy_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0064356300, 0.0063939500, 0.0064300200, 0.0063540200, 0.0062706100, 0.0061315800, 0.0057971500", \
                           "0.0063971700, 0.0063851200, 0.0063623900, 0.0063082700, 0.0062237200, 0.0060846400, 0.0057506700", \
                           "0.0063125900, 0.0063019700, 0.0062799300, 0.0062265300, 0.0061395500, 0.0059972900, 0.0056619900", \
                           "0.0061998500, 0.0061904400, 0.0061723300, 0.0061209500, 0.0060304700, 0.0058824300, 0.0055426800", \
                           "0.0060910800, 0.0060821400, 0.0060726900, 0.0060325400, 0.0059404000, 0.0057816900, 0.0054317900", \
                           "0.0060374500, 0.0060281000, 0.0060218400, 0.0059981900, 0.0059218000, 0.0057510700, 0.0053850200", \
                           "0.0060846900, 0.0060734900, 0.0060594800, 0.0060384000, 0.0059872700, 0.0058327000, 0.0054444300");
                }
                fall_power ("energy_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0043760000, 0.0043800700, 0.0043809900, 0.0043789800, 0.0043654100, 0.0043278900, 0.0043817100", \
                           "0.0043251700, 0.0043290300, 0.0043302200, 0.0043288700, 0.0043303200, 0.0043310400, 0.0043318300", \
                           "0.0042390200, 0.0042440400, 0.0042445000, 0.0042440300, 0.0042449700, 0.0042456300, 0.0042465700", \
                           "0.0041263900, 0.0041322900, 0.0041315300, 0.0041322000, 0.0041334600, 0.0041344800, 0.0041354100", \
                           "0.0040185100, 0.0040240600, 0.0040286500, 0.0040279100, 0.0040296300, 0.0040312700, 0.0040311500", \
                           "0.0039741000, 0.0039826700, 0.0039880200, 0.0039911800, 0.0039933400, 0.0039946700, 0.0039958600", \
                           "0.0040352600, 0.0040482100, 0.0040607300, 0.0040698900, 0.0040750500, 0.0040775300, 0.0040790500");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0714557000, 0.0906727000, 0.1408960000, 0.2719600000, 0.6133550000, 1.5214700000, 3.9350600000", \
                           "0.0738833000, 0.0934563000, 0.1446610000, 0.2767530000, 0.6187760000, 1.5271800000, 3.9408900000", \
                           "0.0837480000, 0.1031200000, 0.1547060000, 0.2880370000, 0.6311900000, 1.5402000000, 3.9541800000", \
                           "0.1128510000, 0.1313250000, 0.1820580000, 0.3156790000, 0.6602080000, 1.5703300000, 3.9848700000", \
                           "0.1735210000, 0.1983140000, 0.2518390000, 0.3839200000, 0.7287200000, 1.6402900000, 4.0558900000", \
                           "0.2695940000, 0.3090080000, 0.3930480000, 0.5487700000, 0.8912600000, 1.8029500000, 4.2198400000", \
                           "0.4232900000, 0.4853600000, 0.6187500000, 0.8641800000, 1.2742100000, 2.1821600000, 4.5986400000");
                }
                cell_fall ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0335613000, 0.0410717000, 0.0610627000, 0.1136500000, 0.2511740000, 0.6172120000, 1.5902000000", \
                           "0.0378843000, 0.0456263000, 0.0659043000, 0.1187850000, 0.2564450000, 0.6225460000, 1.5955500000", \
                           "0.0486040000, 0.0564530000, 0.0771170000, 0.1303790000, 0.2682980000, 0.6345270000, 1.6076000000", \
                           "0.0686990000, 0.0797180000, 0.1034940000, 0.1570890000, 0.2952760000, 0.6617070000, 1.6348900000", \
                           "0.0948640000, 0.1123390000, 0.1496160000, 0.2189210000, 0.3581370000, 0.7248200000, 1.6981400000", \
                           "0.1238190000, 0.1518130000, 0.2113100000, 0.3203250000, 0.5028000000, 0.8706500000, 1.8438800000", \
                           "0.1403300000, 0.1854600000, 0.2811400000, 0.4551500000, 0.7416000000, 1.2084300000, 2.1804800000");
                }
                rise_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0681170000, 0.0920350000, 0.1575330000, 0.3323740000, 0.7914100000, 2.0143100000, 5.2654300000", \
                           "0.0680530000, 0.0919740000, 0.1575250000, 0.3323950000, 0.7914050000, 2.0143000000, 5.2654300000", \
                           "0.0677340000, 0.0918250000, 0.1574270000, 0.3323780000, 0.7914070000, 2.0143000000, 5.2654400000", \
                           "0.0707480000, 0.0924170000, 0.1572750000, 0.3323930000, 0.7914100000, 2.0143100000, 5.2654300000", \
                           "0.1008310000, 0.1178860000, 0.1684830000, 0.3321360000, 0.7914000000, 2.0142900000, 5.2654400000", \
                           "0.1563450000, 0.1819090000, 0.2388630000, 0.3678970000, 0.7913700000, 2.0143100000, 5.2654400000", \
                           "0.2539300000, 0.2936900000, 0.3774000000, 0.5347200000, 0.8732500000, 2.0142900000, 5.2654300000");
                }
                fall_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0262639000, 0.0358365000, 0.0620074000, 0.1321500000, 0.3160200000, 0.8060410000, 2.1089000000", \
                           "0.0262542000, 0.0358453000, 0.0620340000, 0.1321890000, 0.3160410000, 0.8060430000, 2.1089000000", \
                           "0.0273490000, 0.0361260000, 0.0620230000, 0.1321860000, 0.3160560000, 0.8060260000, 2.1088900000", \
                           "0.0394900000, 0.0476190000, 0.0678160000, 0.1324160000, 0.3160470000, 0.8060380000, 2.1089000000", \
                           "0.0641620000, 0.0748730000, 0.0992170000, 0.1522980000, 0.3172320000, 0.8060410000, 2.1089000000", \
                           "0.1106790000, 0.1267700000, 0.1612520000, 0.2286590000, 0.3659930000, 0.8076400000, 2.1088900000", \
                           "0.1945900000, 0.2204100000, 0.2740400000, 0.3721300000, 0.5463500000, 0.9109300000, 2.1093200000");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.1139100000, 0.1316300000, 0.1800700000, 0.3098100000, 0.6505200000, 1.5582700000, 3.9707700000", \
                           "0.1193300000, 0.1370100000, 0.1854800000, 0.3152300000, 0.6559400000, 1.5636900000, 3.9761900000", \
                           "0.1322600000, 0.1499600000, 0.1984300000, 0.3281700000, 0.6688700000, 1.5766200000, 3.9891200000", \
                           "0.1607200000, 0.1784300000, 0.2269100000, 0.3566400000, 0.6973500000, 1.6050900000, 4.0175900000", \
                           "0.2065900000, 0.2244900000, 0.2731600000, 0.4029200000, 0.7436300000, 1.6513700000, 4.0638700000", \
                           "0.2731300000, 0.2913800000, 0.3402700000, 0.4703300000, 0.8112400000, 1.7189900000, 4.1314800000", \
                           "0.3571600000, 0.3770100000, 0.4275400000, 0.5578700000, 0.8989900000, 1.8070600000, 4.2195500000");
                }
                cell_fall ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0313600000, 0.0384500000, 0.0579500000, 0.1102500000, 0.2476100000, 0.6135500000, 1.5861100000", \
                           "0.0368600000, 0.0439500000, 0.0634500000, 0.1157500000, 0.2531100000, 0.6190500000, 1.5916100000", \
                           "0.0480100000, 0.0551600000, 0.0746600000, 0.1269600000, 0.2643100000, 0.6302600000, 1.6028100000", \
                           "0.0672100000, 0.0763000000, 0.0982800000, 0.1509500000, 0.2883600000, 0.6543200000, 1.6268800000", \
                           "0.0961700000, 0.1099100000, 0.1404200000, 0.2036100000, 0.3429600000, 0.7091300000, 1.6817800000", \
                           "0.1310500000, 0.1543000000, 0.2037800000, 0.2956600000, 0.4643600000, 0.8347900000, 1.8079700000", \
                           "0.1495200000, 0.1915600000, 0.2781500000, 0.4302400000, 0.6773300000, 1.1176200000, 2.0971700000");
                }
                rise_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0688700000, 0.0924600000, 0.1575700000, 0.3323500000, 0.7913900000, 2.0143000000, 5.2654300000", \
                           "0.0688700000, 0.0924400000, 0.1576100000, 0.3323600000, 0.7914000000, 2.0142900000, 5.2654400000", \
                           "0.0689200000, 0.0924700000, 0.1575900000, 0.3323800000, 0.7914100000, 2.0143000000, 5.2654400000", \
                           "0.0690000000, 0.0925000000, 0.1575500000, 0.3323700000, 0.7913900000, 2.0143000000, 5.2654400000", \
                           "0.0700200000, 0.0932700000, 0.1580300000, 0.3324300000, 0.7913900000, 2.0143000000, 5.2654400000", \
                           "0.0723200000, 0.0950200000, 0.1589300000, 0.3329500000, 0.7916300000, 2.0143000000, 5.2654400000", \
                           "0.0803600000, 0.1017000000, 0.1626200000, 0.3336300000, 0.7921600000, 2.0146500000, 5.2654700000");
                }
                fall_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0261900000, 0.0357100000, 0.0618800000, 0.1321300000, 0.3160300000, 0.8060400000, 2.1089000000", \
                           "0.0262400000, 0.0356900000, 0.0619100000, 0.1320700000, 0.3160400000, 0.8060400000, 2.1088900000", \
                           "0.0277700000, 0.0366500000, 0.0619700000, 0.1321200000, 0.3160500000, 0.8060300000, 2.1088900000", \
                           "0.0363100000, 0.0444900000, 0.0668200000, 0.1329200000, 0.3160500000, 0.8060300000, 2.1089000000", \
                           "0.0563900000, 0.0655000000, 0.0886600000, 0.1469400000, 0.3180100000, 0.8060200000, 2.1089000000", \
                           "0.0983800000, 0.1099700000, 0.1376400000, 0.2001100000, 0.3510400000, 0.8089100000, 2.1089000000", \
                           "0.1850200000, 0.2008900000, 0.2375200000, 0.3140600000, 0.4756600000, 0.8782200000, 2.1114300000");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
                cell_rise ("delay_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0195806000, 0.0222710000, 0.0161400000, 0.0113100000, 0.0047610000, -0.0093890000, -0.0412200000");
                }
                cell_fall ("delay_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.1447880000, 0.1497300000, 0.1627240000, 0.1964820000, 0.2761450000, 0.4146100000, 0.6464900000");
                }
                rise_transition ("scalar") {
                    values ("0.0000000000");
                }
                fall_transition ("scalar") {
                    values ("0.0000000000");
                }
            }
        }
    }
}
