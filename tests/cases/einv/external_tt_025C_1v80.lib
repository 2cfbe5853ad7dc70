/* fidmux__einv_1 of lib/fidmux__tt_025C_1v80.lib at commit 5fd68f2, whose tables of Z are indexed by the load outside the cell */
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
    cell ("fidmux__einv_1") {
        area : 7.9920000000;
        cell_footprint : "fidmux__einv";
        cell_leakage_power : 0.0028027408;
        leakage_power () {
            when : "!A&!TE";
            value : 7.419840e-05;
        }
        leakage_power () {
            when : "!A&TE";
            value : 0.0042641800;
        }
        leakage_power () {
            when : "A&!TE";
            value : 0.0001056450;
        }
        leakage_power () {
            when : "A&TE";
            value : 0.0067669400;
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
            capacitance : 0.0019853750;
            rise_capacitance : 0.0019926800;
            fall_capacitance : 0.0019780700;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!TE";
                rise_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("-0.0020638700, -0.0020544100, -0.0020432800, -0.0020340800, -0.0020265800, -0.0020204600, -0.0020098400");
                }
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0028709000, 0.0028779000, 0.0028829500, 0.0028860000, 0.0028907800, 0.0028966300, 0.0029075700");
                }
            }
        }
        pin ("TE") {
            direction : "input";
            capacitance : 0.0025447950;
            rise_capacitance : 0.0025623300;
            fall_capacitance : 0.0025272600;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!A";
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0054450400, 0.0052573400, 0.0050865800, 0.0049637600, 0.0049047500, 0.0050189700, 0.0055487900");
                }
            }
            internal_power () {
                when : "A";
                fall_power ("energy_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0051171200, 0.0049153000, 0.0047342000, 0.0046249900, 0.0046080600, 0.0047605400, 0.0053256600");
                }
            }
        }
        pin ("Z") {
            direction : "output";
            function : "!A";
            three_state : "!TE";
            capacitance : 0.0025115850;
            rise_capacitance : 0.0025205400;
            fall_capacitance : 0.0025026300;
            max_capacitance : 0.1760000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0071572900, 0.0073212900, 0.0075117700, 0.0074546500, 0.0077936400, 0.0078101900, 0.0078202000", \
                           "0.0068686200, 0.0070256900, 0.0072903100, 0.0075692900, 0.0077294800, 0.0078017400, 0.0078299100", \
                           "0.0066406300, 0.0067440500, 0.0069667700, 0.0073118400, 0.0075925800, 0.0077468000, 0.0078130100", \
                           "0.0065547700, 0.0065979100, 0.0067170900, 0.0069903900, 0.0073444000, 0.0076155700, 0.0077584200", \
                           "0.0066581000, 0.0066575100, 0.0066700100, 0.0067838200, 0.0070426900, 0.0073919100, 0.0076462200", \
                           "0.0071100900, 0.0070570400, 0.0069763100, 0.0068982800, 0.0069216100, 0.0071423500, 0.0074598300", \
                           "0.0084556500, 0.0083112800, 0.0080643800, 0.0077348100, 0.0073925300, 0.0072026300, 0.0073088200");
                }
                fall_power ("energy_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("-0.0002716290, -0.0001808270, -0.0000782291, -0.0000079440, 0.0000261051, 0.0000400480, 0.0000418875", \
                           "-0.0004499320, -0.0003162230, -0.0001415480, -0.0000040544, 0.0000684913, 0.0000987368, 0.0001082240", \
                           "-0.0007072450, -0.0005620730, -0.0003194780, -0.0000875191, 0.0000536047, 0.0001184120, 0.0001436750", \
                           "-0.0009501540, -0.0008389750, -0.0006016840, -0.0002834430, -0.0000388067, 0.0000919256, 0.0001448960", \
                           "-0.0010046100, -0.0009627140, -0.0008367430, -0.0005577460, -0.0002242460, 0.0000057946, 0.0001150180", \
                           "-0.0006312630, -0.0006793610, -0.0007254180, -0.0006697900, -0.0004258270, -0.0001317550, 0.0000528524", \
                           "0.0007388440, 0.0005635740, 0.0002600790, -0.0000797222, -0.0002563150, -0.0001671150, 0.0000089946");
                }
            }
            internal_power () {
                related_pin : "TE";
                rise_power ("energy_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0079935300, 0.0079868500, 0.0079482500, 0.0076844100, 0.0079186300, 0.0078192200, 0.0075102900", \
                           "0.0078979500, 0.0078923700, 0.0078821800, 0.0078743000, 0.0078312600, 0.0077227800, 0.0074145300", \
                           "0.0077599200, 0.0077545300, 0.0077446800, 0.0077365800, 0.0076935600, 0.0075843700, 0.0072767000", \
                           "0.0076208300, 0.0076138100, 0.0076036200, 0.0075983200, 0.0075539600, 0.0074441600, 0.0071368900", \
                           "0.0075758100, 0.0075677600, 0.0075573400, 0.0075493700, 0.0075088200, 0.0073973800, 0.0070857200", \
                           "0.0077483100, 0.0077380600, 0.0077237600, 0.0077217700, 0.0076804500, 0.0075700900, 0.0072553500", \
                           "0.0084275300, 0.0084177000, 0.0083995600, 0.0083921600, 0.0083513000, 0.0082417200, 0.0079207100");
                }
                fall_power ("energy_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0052896900, 0.0052951900, 0.0052957900, 0.0052940900, 0.0052940200, 0.0052930800, 0.0052904300", \
                           "0.0051954800, 0.0052007700, 0.0052012300, 0.0051993800, 0.0051990900, 0.0051981600, 0.0051954100", \
                           "0.0050607000, 0.0050661800, 0.0050675300, 0.0050650500, 0.0050649100, 0.0050640400, 0.0050613800", \
                           "0.0049271700, 0.0049306900, 0.0049368000, 0.0049331100, 0.0049329200, 0.0049325600, 0.0049304400", \
                           "0.0048866500, 0.0048929700, 0.0048968200, 0.0048961100, 0.0048963300, 0.0048959800, 0.0048933200", \
                           "0.0050663200, 0.0050747100, 0.0050793100, 0.0050807900, 0.0050827200, 0.0050832500, 0.0050814700", \
                           "0.0057607900, 0.0057745700, 0.0057816800, 0.0057892800, 0.0057926600, 0.0057939600, 0.0057939200");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0471707000, 0.0608867000, 0.0962307000, 0.1870130000, 0.4222380000, 1.0471600000, 2.7077400000", \
                           "0.0500473000, 0.0636983000, 0.0994423000, 0.1911760000, 0.4271220000, 1.0524200000, 2.7131600000", \
                           "0.0609340000, 0.0739980000, 0.1093420000, 0.2016140000, 0.4386090000, 1.0646100000, 2.7257000000", \
                           "0.0888070000, 0.1028330000, 0.1368330000, 0.2283240000, 0.4658830000, 1.0929200000, 2.7546500000", \
                           "0.1349100000, 0.1562560000, 0.2022190000, 0.2949980000, 0.5314010000, 1.1589900000, 2.8216800000", \
                           "0.2103360000, 0.2425780000, 0.3126450000, 0.4445400000, 0.6881800000, 1.3139900000, 2.9770200000", \
                           "0.3435000000, 0.3897500000, 0.4932400000, 0.6933100000, 1.0379400000, 1.6777600000, 3.3375500000");
                }
                cell_fall ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0209563000, 0.0255834000, 0.0377477000, 0.0696007000, 0.1526690000, 0.3736560000, 0.9610470000", \
                           "0.0250032000, 0.0297365000, 0.0421173000, 0.0741803000, 0.1573460000, 0.3783950000, 0.9658130000", \
                           "0.0334830000, 0.0394150000, 0.0523300000, 0.0846010000, 0.1679520000, 0.3890870000, 0.9765500000", \
                           "0.0432700000, 0.0524420000, 0.0720830000, 0.1089110000, 0.1923140000, 0.4135370000, 1.0010600000", \
                           "0.0508120000, 0.0651710000, 0.0957790000, 0.1525410000, 0.2493150000, 0.4703310000, 1.0578100000", \
                           "0.0457850000, 0.0680300000, 0.1156830000, 0.2040900000, 0.3525840000, 0.6025400000, 1.1891100000", \
                           "0.0005700000, 0.0348200000, 0.1085100000, 0.2458000000, 0.4767400000, 0.8552800000, 1.4938700000");
                }
                rise_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0462853000, 0.0630969000, 0.1089800000, 0.2316940000, 0.5534820000, 1.4110000000, 3.6907600000", \
                           "0.0461420000, 0.0630450000, 0.1089780000, 0.2316620000, 0.5535020000, 1.4109900000, 3.6907600000", \
                           "0.0457890000, 0.0627300000, 0.1089060000, 0.2316610000, 0.5535040000, 1.4109900000, 3.6907600000", \
                           "0.0565110000, 0.0693760000, 0.1100980000, 0.2316830000, 0.5535040000, 1.4109900000, 3.6907600000", \
                           "0.0829110000, 0.0992120000, 0.1345520000, 0.2373670000, 0.5534790000, 1.4110000000, 3.6907600000", \
                           "0.1272960000, 0.1503750000, 0.2003970000, 0.2983180000, 0.5665500000, 1.4110000000, 3.6907600000", \
                           "0.1986700000, 0.2333000000, 0.3090300000, 0.4503600000, 0.7035200000, 1.4324100000, 3.6907700000");
                }
                fall_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0151589000, 0.0208888000, 0.0366907000, 0.0789208000, 0.1899030000, 0.4852250000, 1.2705500000", \
                           "0.0151657000, 0.0208814000, 0.0366608000, 0.0789520000, 0.1899090000, 0.4852440000, 1.2705300000", \
                           "0.0204720000, 0.0246660000, 0.0380180000, 0.0789560000, 0.1899770000, 0.4852450000, 1.2705400000", \
                           "0.0314260000, 0.0375460000, 0.0516270000, 0.0849880000, 0.1899750000, 0.4852450000, 1.2705500000", \
                           "0.0526880000, 0.0617170000, 0.0808610000, 0.1190090000, 0.2050080000, 0.4852140000, 1.2705500000", \
                           "0.0903240000, 0.1041040000, 0.1332080000, 0.1873800000, 0.2855430000, 0.5158880000, 1.2705500000", \
                           "0.1580300000, 0.1793900000, 0.2243800000, 0.3070700000, 0.4478000000, 0.6989600000, 1.3247200000");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0729500000, 0.0851800000, 0.1185600000, 0.2078300000, 0.4422400000, 1.0667700000, 2.7266200000", \
                           "0.0776900000, 0.0899200000, 0.1232800000, 0.2125400000, 0.4469600000, 1.0714900000, 2.7313400000", \
                           "0.0884800000, 0.1007400000, 0.1341000000, 0.2233600000, 0.4577700000, 1.0823000000, 2.7421500000", \
                           "0.1048400000, 0.1171400000, 0.1505800000, 0.2398600000, 0.4742800000, 1.0988000000, 2.7586500000", \
                           "0.1244200000, 0.1367900000, 0.1703100000, 0.2597500000, 0.4941700000, 1.1187100000, 2.7785600000", \
                           "0.1399900000, 0.1528300000, 0.1866600000, 0.2760900000, 0.5107200000, 1.1353100000, 2.7951600000", \
                           "0.1275700000, 0.1421000000, 0.1778800000, 0.2678200000, 0.5024400000, 1.1272500000, 2.7871600000");
                }
                cell_fall ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0199900000, 0.0242800000, 0.0360500000, 0.0676400000, 0.1505800000, 0.3715000000, 0.9586700000", \
                           "0.0244700000, 0.0287600000, 0.0405400000, 0.0721200000, 0.1550600000, 0.3759800000, 0.9631500000", \
                           "0.0323300000, 0.0374300000, 0.0498900000, 0.0815100000, 0.1644800000, 0.3854000000, 0.9725800000", \
                           "0.0431000000, 0.0505300000, 0.0671400000, 0.1023700000, 0.1855800000, 0.4066000000, 0.9938200000", \
                           "0.0530100000, 0.0650700000, 0.0909900000, 0.1400400000, 0.2334700000, 0.4551800000, 1.0426500000", \
                           "0.0486700000, 0.0692200000, 0.1123500000, 0.1903400000, 0.3211700000, 0.5654200000, 1.1543900000", \
                           "-0.0121300000, 0.0247400000, 0.1000900000, 0.2310200000, 0.4392100000, 0.7764100000, 1.4086900000");
                }
                rise_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0467900000, 0.0633000000, 0.1090000000, 0.2316900000, 0.5534700000, 1.4110000000, 3.6907600000", \
                           "0.0467800000, 0.0633300000, 0.1089800000, 0.2316900000, 0.5534800000, 1.4109900000, 3.6907600000", \
                           "0.0468300000, 0.0633200000, 0.1089900000, 0.2316900000, 0.5534900000, 1.4110000000, 3.6907600000", \
                           "0.0472500000, 0.0636300000, 0.1091800000, 0.2316200000, 0.5535000000, 1.4109900000, 3.6907600000", \
                           "0.0479800000, 0.0641900000, 0.1094400000, 0.2319100000, 0.5535100000, 1.4110000000, 3.6907600000", \
                           "0.0507100000, 0.0662100000, 0.1103000000, 0.2319900000, 0.5538000000, 1.4110500000, 3.6907600000", \
                           "0.0586200000, 0.0731000000, 0.1144400000, 0.2328600000, 0.5538700000, 1.4113400000, 3.6908100000");
                }
                fall_transition ("delay_slew_load") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013000000, 0.0035000000, 0.0094000000, 0.0249000000, 0.0662000000, 0.1760000000");
                    values ("0.0151400000, 0.0208500000, 0.0366300000, 0.0789800000, 0.1899700000, 0.4852100000, 1.2705400000", \
                           "0.0156200000, 0.0210500000, 0.0366400000, 0.0789800000, 0.1899500000, 0.4852300000, 1.2705400000", \
                           "0.0195000000, 0.0241400000, 0.0381400000, 0.0789900000, 0.1899800000, 0.4852100000, 1.2705400000", \
                           "0.0293300000, 0.0344700000, 0.0477100000, 0.0835400000, 0.1899900000, 0.4852500000, 1.2705400000", \
                           "0.0492300000, 0.0557700000, 0.0713800000, 0.1071800000, 0.2004100000, 0.4852700000, 1.2705500000", \
                           "0.0877700000, 0.0968400000, 0.1178300000, 0.1618400000, 0.2552500000, 0.5056400000, 1.2705400000", \
                           "0.1651400000, 0.1777500000, 0.2071500000, 0.2673700000, 0.3824300000, 0.6278400000, 1.3064600000");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
                cell_rise ("delay_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0122033000, 0.0120435000, 0.0102410000, 0.0112490000, 0.0143250000, 0.0218040000, 0.0392000000");
                }
                cell_fall ("delay_slew") {
                    index_1 ("0.0100000000, 0.0230000000, 0.0531000000, 0.1224000000, 0.2823000000, 0.6510000000, 1.5000000000");
                    values ("0.0932217000, 0.0976843000, 0.1104760000, 0.1422220000, 0.2024400000, 0.2978710000, 0.4617200000");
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
