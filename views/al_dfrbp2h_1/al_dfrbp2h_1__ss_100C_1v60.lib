/* al_dfrbp2h_1 at ss_100C_1v60: characterised by alder.liberty from the parasitic netlist with ngspice
   (.lib ss, 1.6 V, 100.0 C) on the grids of the kit's sky130_fd_sc_hd__dfrbp_1.
   Delay 50%-50%, transition 20%-80% (input ramp 0-100% = slew/0.6); internal energy of an arc =
   E(VPWR) - the input pin's own energy - C*VDD^2/2.  Constraints by bisection, clock->output pushed
   out by 10%; removal: the output stays within 10% of VDD of its forced value. */
library ("al_dfrbp2h_1__ss_100C_1v60") {
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("al_dfrbp2h_1") {
        leakage_power () {
            value : 0.0274350400;
            when : "!RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0297059200;
            when : "!RESET_B&!CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0250265600;
            when : "!RESET_B&CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0250406400;
            when : "!RESET_B&CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0315470400;
            when : "RESET_B&!CLK&!D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0305928000;
            when : "RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0332881600;
            when : "RESET_B&!CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0328596800;
            when : "RESET_B&!CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0334819200;
            when : "RESET_B&CLK&!D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0282864000;
            when : "RESET_B&CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0334761600;
            when : "RESET_B&CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0283035200;
            when : "RESET_B&CLK&D&!Q&Q_N";
        }
        area : 2.5024000000;
        cell_leakage_power : 0.0299203200;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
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
        pin ("CLK") {
            capacitance : 0.0018158719;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018157938;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0165661600, 0.0164871200, 0.0163399200, 0.0161483200, 0.0159746160, 0.0160501520, 0.0169004000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0126992960, 0.0126500720, 0.0125312080, 0.0122757520, 0.0120533280, 0.0121454960, 0.0131241120");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018159500;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.5567070000, 4.1666666667, 8.3333333333");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.2778980000, 4.1666666667, 8.3333333333");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0015320688;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015251813;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0079713768, 0.0079416644, 0.0078982996, 0.0078556900, 0.0078316236, 0.0078311240, 0.0079602640");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0051862444, 0.0051668176, 0.0051456920, 0.0051065484, 0.0050426060, 0.0050099004, 0.0051300232");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015389563;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.3317370000, 1.2549600000, 1.9267800000", \
                        "-0.2485160000, 0.6770460000, 1.3426900000", \
                        "-0.4542520000, 0.4591250000, 1.1110400000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.1510600000, 0.6624160000, 0.8776660000", \
                        "-0.1348070000, 0.2876420000, 0.4619120000", \
                        "-0.1942540000, 0.2110580000, 0.3694630000");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.0981829000, -0.9118150000, -1.4463500000", \
                        "0.3907790000, -0.4628470000, -1.0432200000", \
                        "0.5697740000, -0.2739280000, -0.8599070000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.0719072000, -0.5125720000, -0.6686360000", \
                        "0.1620980000, -0.2274340000, -0.3742700000", \
                        "0.2117070000, -0.1707990000, -0.3127880000");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0187410240, 0.0175654336, 0.0139418624, 0.0028322560, -0.0308198080, -0.1314930560, -0.4316975360", \
                        "0.0187448080, 0.0175656976, 0.0139418064, 0.0028317200, -0.0308195440, -0.1314916720, -0.4316991920", \
                        "0.0187452720, 0.0175615216, 0.0139336304, 0.0028217840, -0.0308298000, -0.1314977680, -0.4317052880", \
                        "0.0187511280, 0.0175577776, 0.0139238064, 0.0028119600, -0.0308426640, -0.1315035920, -0.4317107920", \
                        "0.0188082720, 0.0176051616, 0.0139628704, 0.0028500640, -0.0308085600, -0.1314629280, -0.4316650080", \
                        "0.0188881040, 0.0176833936, 0.0140366224, 0.0029156560, -0.0307597680, -0.1314131760, -0.4315896560", \
                        "0.0189923680, 0.0177857376, 0.0141365664, 0.0030103200, -0.0306577440, -0.1313434720, -0.4315234720");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0221663040, 0.0234806336, 0.0273695424, 0.0388631360, 0.0728984320, 0.1741845440, 0.4764450240", \
                        "0.0221702480, 0.0234853776, 0.0273728464, 0.0388662800, 0.0729022160, 0.1741857680, 0.4764494480", \
                        "0.0221702320, 0.0234818416, 0.0273704304, 0.0388632240, 0.0728967600, 0.1741830320, 0.4764467120", \
                        "0.0221101680, 0.0234208176, 0.0273050864, 0.0387962800, 0.0728264560, 0.1741120880, 0.4763821680", \
                        "0.0220058720, 0.0233118816, 0.0271939104, 0.0386756640, 0.0727026400, 0.1739841120, 0.4762637920", \
                        "0.0218831440, 0.0231856336, 0.0270577424, 0.0385338960, 0.0725474320, 0.1738183440, 0.4761012240", \
                        "0.0217085280, 0.0230062176, 0.0268672864, 0.0383224800, 0.0723348960, 0.1735949280, 0.4758634080");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0217240320, 0.0205169216, 0.0168802304, 0.0058136640, -0.0277182400, -0.1282273280, -0.4283006080", \
                        "0.0216383440, 0.0204323536, 0.0167996624, 0.0057340560, -0.0277986480, -0.1283107760, -0.4283850160", \
                        "0.0215181680, 0.0203110576, 0.0166791664, 0.0056170800, -0.0279135440, -0.1284323920, -0.4285109520", \
                        "0.0213977240, 0.0201885336, 0.0165468824, 0.0054839960, -0.0280363880, -0.1285569960, -0.4286408360", \
                        "0.0211981720, 0.0199733016, 0.0163006104, 0.0052193240, -0.0282551400, -0.1287333480, -0.4288123880", \
                        "0.0209590960, 0.0197095856, 0.0159869744, 0.0048541680, -0.0286006160, -0.1289890640, -0.4290282640", \
                        "0.0214740880, 0.0201853776, 0.0163810064, 0.0051394000, -0.0283926640, -0.1287574320, -0.4287246320");
                }
                related_pin : "RESET_B";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            max_capacitance : 0.0881346762;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.6444070000, 0.6552630000, 0.6825370000, 0.7452310000, 0.8914790000, 1.2837200000, 2.4420900000", \
                        "0.6520040000, 0.6628680000, 0.6901540000, 0.7528340000, 0.8990910000, 1.2913300000, 2.4496900000", \
                        "0.6736490000, 0.6845410000, 0.7118030000, 0.7744760000, 0.9207400000, 1.3130000000, 2.4713500000", \
                        "0.7351540000, 0.7460180000, 0.7733100000, 0.8359780000, 0.9822470000, 1.3745400000, 2.5328600000", \
                        "0.8709050000, 0.8817780000, 0.9090920000, 0.9718370000, 1.1181300000, 1.5104000000, 2.6687100000", \
                        "1.1008500000, 1.1117400000, 1.1390500000, 1.2017300000, 1.3480600000, 1.7404300000, 2.8987900000", \
                        "1.4376500000, 1.4485500000, 1.4758700000, 1.5385900000, 1.6849500000, 2.0773500000, 3.2357800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.5340690000, 0.5475600000, 0.5852410000, 0.6907080000, 0.9965440000, 1.9032600000, 4.6066500000", \
                        "0.5416570000, 0.5551670000, 0.5928240000, 0.6983060000, 1.0041500000, 1.9108400000, 4.6142700000", \
                        "0.5631110000, 0.5766120000, 0.6142790000, 0.7197700000, 1.0256000000, 1.9323000000, 4.6357600000", \
                        "0.6233240000, 0.6368020000, 0.6744930000, 0.7799690000, 1.0857700000, 1.9925100000, 4.6959700000", \
                        "0.7607710000, 0.7742810000, 0.8120060000, 0.9174230000, 1.2232100000, 2.1299400000, 4.8334900000", \
                        "0.9995120000, 1.0130100000, 1.0507000000, 1.1561800000, 1.4619900000, 2.3686500000, 5.0723000000", \
                        "1.3694500000, 1.3829600000, 1.4206400000, 1.5260900000, 1.8320700000, 2.7387600000, 5.4423200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0753518000, 0.0823203000, 0.1019750000, 0.1580140000, 0.3221730000, 0.8346110000, 2.4061800000", \
                        "0.0753551000, 0.0823224000, 0.1020050000, 0.1580020000, 0.3221700000, 0.8346680000, 2.4061900000", \
                        "0.0753674000, 0.0823554000, 0.1020200000, 0.1579970000, 0.3221720000, 0.8346550000, 2.4061800000", \
                        "0.0753856000, 0.0823674000, 0.1020010000, 0.1578800000, 0.3221630000, 0.8346100000, 2.4061800000", \
                        "0.0754137000, 0.0824179000, 0.1020560000, 0.1579550000, 0.3221590000, 0.8346210000, 2.4061900000", \
                        "0.0754845000, 0.0824862000, 0.1020900000, 0.1579970000, 0.3221050000, 0.8346460000, 2.4062100000", \
                        "0.0756040000, 0.0825937000, 0.1021190000, 0.1580600000, 0.3221580000, 0.8346260000, 2.4062100000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0914932000, 0.1068850000, 0.1533200000, 0.2916500000, 0.7157330000, 1.9891200000, 5.7923300000", \
                        "0.0914694000, 0.1068830000, 0.1533220000, 0.2916480000, 0.7156400000, 1.9891200000, 5.7923300000", \
                        "0.0914257000, 0.1068850000, 0.1533270000, 0.2916510000, 0.7157290000, 1.9891200000, 5.7923400000", \
                        "0.0914717000, 0.1068910000, 0.1533270000, 0.2916360000, 0.7157030000, 1.9891500000, 5.7923300000", \
                        "0.0914814000, 0.1069130000, 0.1533330000, 0.2916340000, 0.7157110000, 1.9891400000, 5.7923300000", \
                        "0.0915274000, 0.1069380000, 0.1533580000, 0.2916530000, 0.7157200000, 1.9891400000, 5.7923400000", \
                        "0.0917592000, 0.1071310000, 0.1535160000, 0.2917420000, 0.7157050000, 1.9891400000, 5.7923300000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.3337190000, 0.3452180000, 0.3743600000, 0.4424490000, 0.5961100000, 0.9855740000, 2.1436500000", \
                        "0.3410330000, 0.3525410000, 0.3817100000, 0.4498290000, 0.6035220000, 0.9929770000, 2.1510500000", \
                        "0.3647880000, 0.3762710000, 0.4054600000, 0.4735920000, 0.6273210000, 1.0167600000, 2.1748100000", \
                        "0.4367800000, 0.4482540000, 0.4773610000, 0.5454870000, 0.6992760000, 1.0887000000, 2.2467500000", \
                        "0.6455460000, 0.6569490000, 0.6858860000, 0.7539790000, 0.9077910000, 1.2973300000, 2.4553800000", \
                        "1.1607500000, 1.1747100000, 1.2091500000, 1.2857600000, 1.4446200000, 1.8338600000, 2.9916700000", \
                        "2.1589800000, 2.1799600000, 2.2308400000, 2.3387800000, 2.5215600000, 2.9096200000, 4.0666000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0801898000, 0.0878909000, 0.1098370000, 0.1711600000, 0.3276360000, 0.8301000000, 2.4034000000", \
                        "0.0802067000, 0.0879016000, 0.1097740000, 0.1711800000, 0.3276530000, 0.8301040000, 2.4034000000", \
                        "0.0802257000, 0.0878918000, 0.1098360000, 0.1712640000, 0.3276770000, 0.8300990000, 2.4034000000", \
                        "0.0802325000, 0.0879153000, 0.1098520000, 0.1712250000, 0.3276820000, 0.8301100000, 2.4034000000", \
                        "0.0803136000, 0.0880571000, 0.1100050000, 0.1712210000, 0.3274460000, 0.8300670000, 2.4033900000", \
                        "0.1080340000, 0.1151110000, 0.1355080000, 0.1918680000, 0.3350820000, 0.8303630000, 2.4034000000", \
                        "0.1804410000, 0.1893240000, 0.2134250000, 0.2691870000, 0.3710950000, 0.8335600000, 2.4044800000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0209410240, 0.0197759488, 0.0160957184, 0.0047094400, -0.0296700480, -0.1329239360, -0.4426586560", \
                        "0.0209451280, 0.0197810128, 0.0160988624, 0.0047125840, -0.0296656240, -0.1329215920, -0.4426558320", \
                        "0.0209452720, 0.0197785968, 0.0160962864, 0.0047095280, -0.0296712400, -0.1329251280, -0.4426604880", \
                        "0.0208852080, 0.0197164528, 0.0160314224, 0.0046417840, -0.0297399440, -0.1329951120, -0.4427311120", \
                        "0.0207812320, 0.0196086368, 0.0159204064, 0.0045238880, -0.0298639200, -0.1331192480, -0.4428578080", \
                        "0.0206583440, 0.0194823888, 0.0157850384, 0.0043800400, -0.0300207280, -0.1332834160, -0.4430245360", \
                        "0.0204840480, 0.0193045728, 0.0156001824, 0.0041803040, -0.0302380640, -0.1335173920, -0.4432647520");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0200301440, 0.0214033088, 0.0253694784, 0.0369963200, 0.0714974720, 0.1746463040, 0.4838171840", \
                        "0.0200339280, 0.0214042128, 0.0253697424, 0.0369970640, 0.0714991760, 0.1746491280, 0.4838152080", \
                        "0.0200342320, 0.0213990768, 0.0253604464, 0.0369893680, 0.0714929200, 0.1746447920, 0.4838140720", \
                        "0.0200400880, 0.0213958128, 0.0253506224, 0.0369843440, 0.0714906160, 0.1746474480, 0.4838167280", \
                        "0.0200969120, 0.0214427168, 0.0253912864, 0.0370262880, 0.0715498400, 0.1747194720, 0.4838983520", \
                        "0.0201765840, 0.0215212688, 0.0254663184, 0.0370922000, 0.0716416720, 0.1748785040, 0.4841101840", \
                        "0.0202810080, 0.0216216928, 0.0255641824, 0.0371867040, 0.0717347360, 0.1750726880, 0.4845267680");
                }
            }
            internal_power () {
                fall_power ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "RESET_B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0230155520, 0.0243616768, 0.0283161664, 0.0399790080, 0.0745433600, 0.1777597120, 0.4869769920", \
                        "0.0229297040, 0.0242766288, 0.0282343184, 0.0398931600, 0.0744560720, 0.1776748240, 0.4868937040", \
                        "0.0228098480, 0.0241566128, 0.0281128624, 0.0397715440, 0.0743352560, 0.1775533680, 0.4867738480", \
                        "0.0226910040, 0.0240380888, 0.0279927384, 0.0396488600, 0.0742122520, 0.1774345240, 0.4866550040", \
                        "0.0224988120, 0.0238439768, 0.0277963864, 0.0394464280, 0.0740154200, 0.1772440920, 0.4864709720", \
                        "0.0222648560, 0.0235962608, 0.0275331504, 0.0391771120, 0.0737733040, 0.1770530160, 0.4863134960", \
                        "0.0227958480, 0.0241134928, 0.0280161424, 0.0396481040, 0.0742618960, 0.1776441680, 0.4870662480");
                }
            }
            max_capacitance : 0.0575838180;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.5804450000, 0.5936770000, 0.6254500000, 0.7060930000, 0.9376710000, 1.6307500000, 3.7086300000", \
                        "0.5880170000, 0.6012750000, 0.6330320000, 0.7136900000, 0.9452880000, 1.6383400000, 3.7162300000", \
                        "0.6094680000, 0.6227210000, 0.6544910000, 0.7351550000, 0.9667330000, 1.6597900000, 3.7377000000", \
                        "0.6696870000, 0.6829210000, 0.7147140000, 0.7953620000, 1.0269300000, 1.7200200000, 3.7978600000", \
                        "0.8071330000, 0.8203990000, 0.8522240000, 0.9328350000, 1.1643700000, 1.8574800000, 3.9353200000", \
                        "1.0458600000, 1.0591300000, 1.0909200000, 1.1715800000, 1.4031300000, 2.0961800000, 4.1740500000", \
                        "1.4158500000, 1.4291000000, 1.4608800000, 1.5415200000, 1.7731200000, 2.4661700000, 4.5439700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.7111450000, 0.7311250000, 0.7874290000, 0.9513350000, 1.4377200000, 2.8934900000, 7.2578700000", \
                        "0.7187550000, 0.7387120000, 0.7950530000, 0.9589510000, 1.4453200000, 2.9010900000, 7.2654600000", \
                        "0.7403890000, 0.7604000000, 0.8167070000, 0.9805930000, 1.4669700000, 2.9227500000, 7.2871200000", \
                        "0.8019130000, 0.8218830000, 0.8781800000, 1.0421200000, 1.5284700000, 2.9842400000, 7.3486100000", \
                        "0.9376700000, 0.9576430000, 1.0139900000, 1.1779500000, 1.6643100000, 3.1200200000, 7.4844100000", \
                        "1.1676200000, 1.1876100000, 1.2439000000, 1.4078200000, 1.8942000000, 3.3499600000, 7.7143500000", \
                        "1.5044300000, 1.5244000000, 1.5807300000, 1.7446500000, 2.2310300000, 3.6868300000, 8.0512000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0303035000, 0.0417773000, 0.0743681000, 0.1732660000, 0.4815280000, 1.4143200000, 4.2118400000", \
                        "0.0302898000, 0.0417419000, 0.0743863000, 0.1732690000, 0.4815210000, 1.4143200000, 4.2118500000", \
                        "0.0302659000, 0.0417556000, 0.0743967000, 0.1732720000, 0.4815270000, 1.4143300000, 4.2118300000", \
                        "0.0302922000, 0.0417796000, 0.0744026000, 0.1732900000, 0.4815260000, 1.4143700000, 4.2118400000", \
                        "0.0302931000, 0.0417503000, 0.0744188000, 0.1732740000, 0.4815260000, 1.4143500000, 4.2118300000", \
                        "0.0302991000, 0.0417566000, 0.0744070000, 0.1732920000, 0.4815270000, 1.4143600000, 4.2118500000", \
                        "0.0303352000, 0.0417640000, 0.0744228000, 0.1732790000, 0.4815210000, 1.4143500000, 4.2118500000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0453507000, 0.0693849000, 0.1443000000, 0.3730990000, 1.0608200000, 3.1237400000, 9.3091400000", \
                        "0.0454052000, 0.0693813000, 0.1442810000, 0.3731180000, 1.0608200000, 3.1237400000, 9.3091500000", \
                        "0.0453532000, 0.0693587000, 0.1442420000, 0.3731180000, 1.0608200000, 3.1237400000, 9.3091500000", \
                        "0.0454138000, 0.0693604000, 0.1442410000, 0.3731180000, 1.0608200000, 3.1237400000, 9.3091500000", \
                        "0.0454235000, 0.0693615000, 0.1442510000, 0.3730890000, 1.0608200000, 3.1237400000, 9.3091500000", \
                        "0.0454298000, 0.0693231000, 0.1442460000, 0.3730360000, 1.0607800000, 3.1237400000, 9.3091500000", \
                        "0.0453370000, 0.0693971000, 0.1443140000, 0.3731180000, 1.0608300000, 3.1237500000, 9.3091500000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.4038310000, 0.4241320000, 0.4809070000, 0.6455940000, 1.1315200000, 2.5856800000, 6.9449600000", \
                        "0.4111470000, 0.4314470000, 0.4882620000, 0.6529130000, 1.1388100000, 2.5930000000, 6.9523000000", \
                        "0.4349160000, 0.4551930000, 0.5120080000, 0.6766750000, 1.1625800000, 2.6167500000, 6.9760500000", \
                        "0.5069110000, 0.5272230000, 0.5840290000, 0.7486740000, 1.2345800000, 2.6887500000, 7.0480400000", \
                        "0.7157030000, 0.7360200000, 0.7928460000, 0.9574530000, 1.4434000000, 2.8975400000, 7.2568300000", \
                        "1.2383500000, 1.2590200000, 1.3159900000, 1.4811000000, 1.9674200000, 3.4217600000, 7.7811100000", \
                        "2.2572300000, 2.2800000000, 2.3378700000, 2.5032800000, 2.9909000000, 4.4456400000, 8.8050800000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0465729000, 0.0707396000, 0.1456150000, 0.3737240000, 1.0597300000, 3.1203300000, 9.2989400000", \
                        "0.0466173000, 0.0707439000, 0.1455960000, 0.3737380000, 1.0597300000, 3.1203300000, 9.2989400000", \
                        "0.0466714000, 0.0707456000, 0.1455960000, 0.3737870000, 1.0597200000, 3.1203200000, 9.2989500000", \
                        "0.0466373000, 0.0706571000, 0.1456130000, 0.3737270000, 1.0597200000, 3.1203300000, 9.2989500000", \
                        "0.0466347000, 0.0707113000, 0.1456390000, 0.3737360000, 1.0597200000, 3.1203300000, 9.2989400000", \
                        "0.0489387000, 0.0723949000, 0.1466000000, 0.3743210000, 1.0598100000, 3.1203400000, 9.2989500000", \
                        "0.0581467000, 0.0792579000, 0.1492680000, 0.3760040000, 1.0609500000, 3.1204900000, 9.2989500000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0028431625;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0028429812;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0031410880, 0.0031299760, 0.0031266320, 0.0031254760, 0.0031319080, 0.0031421840, 0.0031574320");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0031001640, -0.0031011680, -0.0030976720, -0.0030958640, -0.0030935000, -0.0030898480, -0.0030898720");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028433437;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.3629410000, 0.3781450000, 1.1787200000", \
                        "-0.9813040000, -0.4610770000, 0.0912049000", \
                        "-1.2593300000, -0.7979350000, -0.3193800000");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4761270000, 1.2271700000, 1.7990600000", \
                        "1.0427100000, 1.7496800000, 2.2875800000", \
                        "1.3132800000, 1.9865500000, 2.5085000000");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4663740000, 4.1666666667, 8.3333333333");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        }
}
