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
            value : 0.0274369600;
            when : "!RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0297083200;
            when : "!RESET_B&!CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0250321600;
            when : "!RESET_B&CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0250454400;
            when : "!RESET_B&CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0315488000;
            when : "RESET_B&!CLK&!D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0305956800;
            when : "RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0332928000;
            when : "RESET_B&!CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0328633600;
            when : "RESET_B&!CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0334915200;
            when : "RESET_B&CLK&!D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0282910400;
            when : "RESET_B&CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0334811200;
            when : "RESET_B&CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0283088000;
            when : "RESET_B&CLK&D&!Q&Q_N";
        }
        area : 2.5024000000;
        cell_leakage_power : 0.0299246667;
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
            capacitance : 0.0018159750;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018157437;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0165661600, 0.0164872800, 0.0163408000, 0.0161485920, 0.0159734160, 0.0160491600, 0.0168993600");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0126997200, 0.0126503760, 0.0125311120, 0.0122758000, 0.0120542880, 0.0121468320, 0.0131244320");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018162062;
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
            capacitance : 0.0015321906;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015253250;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0079716496, 0.0079412268, 0.0078981748, 0.0078556392, 0.0078285700, 0.0078284040, 0.0079550320");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0051864872, 0.0051668612, 0.0051455424, 0.0051065648, 0.0050421104, 0.0050080100, 0.0051284020");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015390562;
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
                    values("0.0187351600, 0.0175546096, 0.0139355184, 0.0028284720, -0.0308312720, -0.1314955600, -0.4317048400", \
                        "0.0187421040, 0.0175567536, 0.0139371824, 0.0028336560, -0.0308321680, -0.1315007760, -0.4316962960", \
                        "0.0187487280, 0.0175652976, 0.0139388464, 0.0028346800, -0.0308274640, -0.1314970320, -0.4317015120", \
                        "0.0187813200, 0.0175817296, 0.0139533584, 0.0028482320, -0.0308107120, -0.1314730800, -0.4316745200", \
                        "0.0188777120, 0.0176742816, 0.0140364704, 0.0029303840, -0.0307274400, -0.1313746080, -0.4315869280", \
                        "0.0189773280, 0.0177682976, 0.0141290464, 0.0030167200, -0.0306489440, -0.1312753120, -0.4314807520", \
                        "0.0191142880, 0.0179026976, 0.0142632864, 0.0031492000, -0.0305079840, -0.1311378720, -0.4313290720");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0221609200, 0.0234750896, 0.0273651184, 0.0388559920, 0.0727981680, 0.1741377200, 0.4764350000", \
                        "0.0221619440, 0.0234781936, 0.0273715824, 0.0388539760, 0.0727876720, 0.1741342640, 0.4764363440", \
                        "0.0221676080, 0.0234748976, 0.0273671664, 0.0388473200, 0.0727739760, 0.1741271280, 0.4764356080", \
                        "0.0221058000, 0.0234135696, 0.0273003984, 0.0387821520, 0.0727118480, 0.1740640400, 0.4763741200", \
                        "0.0220298720, 0.0233358816, 0.0272108704, 0.0386846240, 0.0726271200, 0.1739623520, 0.4762772320", \
                        "0.0219229280, 0.0232191776, 0.0270962464, 0.0385604000, 0.0724718560, 0.1738186080, 0.4761302880", \
                        "0.0217874080, 0.0230850976, 0.0269487264, 0.0383877600, 0.0723112160, 0.1736442080, 0.4759446880");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0272043400, 0.0259967896, 0.0223546584, 0.0112776120, -0.0222864920, -0.1227972600, -0.4228773000", \
                        "0.0271124120, 0.0259036216, 0.0222621304, 0.0111878040, -0.0223710600, -0.1228891080, -0.4229724280", \
                        "0.0269807400, 0.0257682296, 0.0221251784, 0.0110536520, -0.0225028920, -0.1230239800, -0.4231096200", \
                        "0.0268569520, 0.0256394816, 0.0219854304, 0.0109102240, -0.0226271200, -0.1231474480, -0.4232400880", \
                        "0.0267160600, 0.0254840696, 0.0218054984, 0.0107150920, -0.0227673320, -0.1232467000, -0.4233282200", \
                        "0.0265233120, 0.0252685216, 0.0215456304, 0.0104173440, -0.0230459200, -0.1234384480, -0.4234717280", \
                        "0.0271493240, 0.0258563336, 0.0220589224, 0.0108235960, -0.0227297880, -0.1231135560, -0.4230850760");
                }
                related_pin : "RESET_B";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            max_capacitance : 0.0880755337;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.6446210000, 0.6554590000, 0.6826910000, 0.7454490000, 0.8917890000, 1.2840300000, 2.4424400000", \
                        "0.6521250000, 0.6629520000, 0.6902830000, 0.7530020000, 0.8992190000, 1.2915400000, 2.4499400000", \
                        "0.6736770000, 0.6846180000, 0.7119100000, 0.7745770000, 0.9209210000, 1.3131600000, 2.4714500000", \
                        "0.7352140000, 0.7460580000, 0.7733740000, 0.8361320000, 0.9823910000, 1.3747600000, 2.5331600000", \
                        "0.8713390000, 0.8822600000, 0.9095020000, 0.9721940000, 1.1185300000, 1.5109000000, 2.6692200000", \
                        "1.1005300000, 1.1113700000, 1.1386100000, 1.2013500000, 1.3477200000, 1.7400500000, 2.8983700000", \
                        "1.4369700000, 1.4478800000, 1.4751800000, 1.5378900000, 1.6843000000, 2.0767400000, 3.2351300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.5342600000, 0.5477450000, 0.5854490000, 0.6909690000, 0.9967640000, 1.9035300000, 4.6069100000", \
                        "0.5417770000, 0.5553150000, 0.5930160000, 0.6984650000, 1.0042400000, 1.9110500000, 4.6144400000", \
                        "0.5632170000, 0.5766960000, 0.6143660000, 0.7198270000, 1.0256400000, 1.9324900000, 4.6358800000", \
                        "0.6234010000, 0.6369410000, 0.6745930000, 0.7800930000, 1.0859000000, 1.9927400000, 4.6961800000", \
                        "0.7611900000, 0.7747560000, 0.8123610000, 0.9177400000, 1.2235500000, 2.1304100000, 4.8338600000", \
                        "0.9993790000, 1.0127500000, 1.0504500000, 1.1559200000, 1.4616300000, 2.3685100000, 5.0719700000", \
                        "1.3689100000, 1.3824200000, 1.4201000000, 1.5255600000, 1.8315300000, 2.7382800000, 5.4418400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0755782000, 0.0825701000, 0.1021910000, 0.1584290000, 0.3224320000, 0.8350780000, 2.4069000000", \
                        "0.0755823000, 0.0825764000, 0.1021940000, 0.1583920000, 0.3224380000, 0.8350900000, 2.4068700000", \
                        "0.0755811000, 0.0825845000, 0.1022200000, 0.1583910000, 0.3224370000, 0.8350900000, 2.4067800000", \
                        "0.0755734000, 0.0825777000, 0.1022070000, 0.1583690000, 0.3224220000, 0.8350970000, 2.4068600000", \
                        "0.0755857000, 0.0825863000, 0.1022030000, 0.1583950000, 0.3224130000, 0.8350890000, 2.4069200000", \
                        "0.0756470000, 0.0826272000, 0.1022030000, 0.1583980000, 0.3223070000, 0.8350630000, 2.4068600000", \
                        "0.0756938000, 0.0827279000, 0.1022590000, 0.1584080000, 0.3224000000, 0.8350950000, 2.4069700000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0916058000, 0.1069190000, 0.1533620000, 0.2916710000, 0.7166530000, 1.9900400000, 5.7926200000", \
                        "0.0916165000, 0.1069790000, 0.1533610000, 0.2916720000, 0.7164340000, 1.9900800000, 5.7926100000", \
                        "0.0915534000, 0.1069800000, 0.1533370000, 0.2916940000, 0.7163710000, 1.9900900000, 5.7925700000", \
                        "0.0916026000, 0.1070020000, 0.1533420000, 0.2916960000, 0.7164610000, 1.9900900000, 5.7927000000", \
                        "0.0915007000, 0.1069970000, 0.1533610000, 0.2916950000, 0.7166530000, 1.9899900000, 5.7925600000", \
                        "0.0915858000, 0.1070320000, 0.1533990000, 0.2916900000, 0.7162480000, 1.9901300000, 5.7925700000", \
                        "0.0918165000, 0.1072700000, 0.1535510000, 0.2917880000, 0.7165410000, 1.9900400000, 5.7926600000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.3336570000, 0.3451940000, 0.3743200000, 0.4424500000, 0.5962310000, 0.9915330000, 2.1486900000", \
                        "0.3408530000, 0.3524020000, 0.3815690000, 0.4497320000, 0.6035920000, 0.9988000000, 2.1559400000", \
                        "0.3644800000, 0.3759690000, 0.4051360000, 0.4733260000, 0.6271820000, 1.0224200000, 2.1795800000", \
                        "0.4363990000, 0.4478780000, 0.4769810000, 0.5451550000, 0.6990970000, 1.0942500000, 2.2513800000", \
                        "0.6451060000, 0.6565140000, 0.6854290000, 0.7535630000, 0.9074470000, 1.3020600000, 2.4595600000", \
                        "1.1595800000, 1.1735600000, 1.2081100000, 1.2847200000, 1.4444100000, 1.8360000000, 2.9938500000", \
                        "2.1689100000, 2.1908300000, 2.2440300000, 2.3493100000, 2.5208000000, 2.9089100000, 4.0659500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0805056000, 0.0881761000, 0.1101290000, 0.1716130000, 0.3390950000, 0.8462120000, 2.4041800000", \
                        "0.0805099000, 0.0881185000, 0.1100860000, 0.1716240000, 0.3391000000, 0.8461800000, 2.4041200000", \
                        "0.0805006000, 0.0881579000, 0.1100730000, 0.1715710000, 0.3390910000, 0.8462070000, 2.4041800000", \
                        "0.0805101000, 0.0881640000, 0.1101440000, 0.1716150000, 0.3392520000, 0.8458380000, 2.4041900000", \
                        "0.0805734000, 0.0883018000, 0.1102710000, 0.1716210000, 0.3394670000, 0.8422360000, 2.4041400000", \
                        "0.1085260000, 0.1156630000, 0.1359440000, 0.1923330000, 0.3437340000, 0.8331930000, 2.4041700000", \
                        "0.1936380000, 0.2045740000, 0.2241510000, 0.2697200000, 0.3717120000, 0.8339580000, 2.4052900000");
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
                    values("0.0209354800, 0.0197715248, 0.0160916144, 0.0047056560, -0.0296767120, -0.1329349200, -0.4426733200", \
                        "0.0209390640, 0.0197787888, 0.0160979184, 0.0047028400, -0.0296771280, -0.1329402960, -0.4426722960", \
                        "0.0209437680, 0.0197753328, 0.0160930224, 0.0047008240, -0.0296901840, -0.1329455120, -0.4426743120", \
                        "0.0208800400, 0.0197138448, 0.0160267344, 0.0046354960, -0.0297513520, -0.1330081200, -0.4427399600", \
                        "0.0208073120, 0.0196377568, 0.0159439264, 0.0045421280, -0.0298447200, -0.1331066080, -0.4428446880", \
                        "0.0207011680, 0.0195210528, 0.0158264224, 0.0044204640, -0.0299919840, -0.1332489120, -0.4429997920", \
                        "0.0205662880, 0.0193893728, 0.0156880224, 0.0042643040, -0.0301603040, -0.1334463520, -0.4432002720");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0200212400, 0.0213881648, 0.0253477744, 0.0369752560, 0.0714002480, 0.1746346800, 0.4837943600", \
                        "0.0200283440, 0.0213901488, 0.0253492784, 0.0369812400, 0.0714006320, 0.1746264240, 0.4838021040", \
                        "0.0200348080, 0.0213986928, 0.0253501424, 0.0369843440, 0.0714078960, 0.1746320880, 0.4837997680", \
                        "0.0200674000, 0.0214159248, 0.0253667344, 0.0370015760, 0.0714310480, 0.1746634000, 0.4838342800", \
                        "0.0201631520, 0.0215067168, 0.0254460064, 0.0370501280, 0.0715296800, 0.1747809120, 0.4839629920", \
                        "0.0202627680, 0.0216018528, 0.0255435424, 0.0370980640, 0.0716424160, 0.1749587680, 0.4841952480", \
                        "0.0203995680, 0.0217354528, 0.0256688224, 0.0372275040, 0.0717737760, 0.1751827680, 0.4846432480");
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
                    values("0.0285004200, 0.0298539048, 0.0338233944, 0.0454727560, 0.0799530280, 0.1832431000, 0.4924531800", \
                        "0.0284081720, 0.0297614168, 0.0337293864, 0.0453780280, 0.0798618600, 0.1831501320, 0.4923598120", \
                        "0.0282765800, 0.0296268248, 0.0335934344, 0.0452421560, 0.0797268280, 0.1830127000, 0.4922299800", \
                        "0.0281540720, 0.0295021168, 0.0334614464, 0.0451073680, 0.0795978000, 0.1828867120, 0.4921031920", \
                        "0.0280199800, 0.0293611448, 0.0333080344, 0.0449173560, 0.0794489080, 0.1827464600, 0.4919673400", \
                        "0.0278297520, 0.0291557568, 0.0330806064, 0.0446637680, 0.0792412800, 0.1825912720, 0.4918441520", \
                        "0.0284721240, 0.0297878488, 0.0336824584, 0.0452534600, 0.0798664920, 0.1832818040, 0.4926986840");
                }
            }
            max_capacitance : 0.0575618378;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.5805630000, 0.5938130000, 0.6256770000, 0.7064500000, 0.9379800000, 1.6311100000, 3.7089400000", \
                        "0.5881010000, 0.6014170000, 0.6332470000, 0.7139150000, 0.9454690000, 1.6386000000, 3.7164800000", \
                        "0.6095320000, 0.6228040000, 0.6546240000, 0.7353180000, 0.9668430000, 1.6600400000, 3.7379100000", \
                        "0.6696980000, 0.6830530000, 0.7148540000, 0.7956020000, 1.0271200000, 1.7203200000, 3.7981900000", \
                        "0.8075250000, 0.8208710000, 0.8526440000, 0.9332650000, 1.1647800000, 1.8580500000, 3.9357900000", \
                        "1.0457300000, 1.0588200000, 1.0906900000, 1.1714200000, 1.4028400000, 2.0961000000, 4.1738200000", \
                        "1.4152800000, 1.4285300000, 1.4603600000, 1.5411500000, 1.7726600000, 2.4657800000, 4.5435900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.7115840000, 0.7314250000, 0.7876710000, 0.9516870000, 1.4382100000, 2.8939800000, 7.2582900000", \
                        "0.7190740000, 0.7389180000, 0.7952620000, 0.9592380000, 1.4456400000, 2.9014500000, 7.2657700000", \
                        "0.7406330000, 0.7605750000, 0.8168870000, 0.9808120000, 1.4673300000, 2.9230600000, 7.2872800000", \
                        "0.8021730000, 0.8220170000, 0.8783530000, 1.0423800000, 1.5287700000, 2.9847300000, 7.3489400000", \
                        "0.9382890000, 0.9582220000, 1.0145300000, 1.1784200000, 1.6648700000, 3.1207000000, 7.4850000000", \
                        "1.1675000000, 1.1873300000, 1.2436300000, 1.4075600000, 1.8940400000, 3.3498000000, 7.7140600000", \
                        "1.5039400000, 1.5238500000, 1.5801600000, 1.7440900000, 2.2305600000, 3.6864600000, 8.0506200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0306191000, 0.0420177000, 0.0746571000, 0.1734300000, 0.4817490000, 1.4148900000, 4.2124000000", \
                        "0.0305179000, 0.0420237000, 0.0746885000, 0.1734500000, 0.4817540000, 1.4150800000, 4.2122900000", \
                        "0.0305419000, 0.0419612000, 0.0747122000, 0.1734680000, 0.4817550000, 1.4151600000, 4.2123200000", \
                        "0.0306267000, 0.0419939000, 0.0746943000, 0.1734790000, 0.4817540000, 1.4151800000, 4.2124300000", \
                        "0.0305535000, 0.0420117000, 0.0746438000, 0.1734510000, 0.4817500000, 1.4148200000, 4.2123500000", \
                        "0.0305523000, 0.0419900000, 0.0746846000, 0.1734140000, 0.4817400000, 1.4151900000, 4.2123200000", \
                        "0.0305682000, 0.0420218000, 0.0746969000, 0.1734890000, 0.4817520000, 1.4148800000, 4.2122100000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0457844000, 0.0695181000, 0.1443750000, 0.3732580000, 1.0613000000, 3.1242000000, 9.3093400000", \
                        "0.0457374000, 0.0695326000, 0.1443730000, 0.3732600000, 1.0613400000, 3.1242000000, 9.3093400000", \
                        "0.0457556000, 0.0694664000, 0.1443130000, 0.3732600000, 1.0613400000, 3.1241900000, 9.3093400000", \
                        "0.0458310000, 0.0695236000, 0.1443620000, 0.3732560000, 1.0611200000, 3.1245400000, 9.3093400000", \
                        "0.0457532000, 0.0694785000, 0.1444070000, 0.3732640000, 1.0612000000, 3.1241900000, 9.3093400000", \
                        "0.0457326000, 0.0695028000, 0.1443750000, 0.3732360000, 1.0610800000, 3.1242700000, 9.3093400000", \
                        "0.0458290000, 0.0694675000, 0.1444000000, 0.3732550000, 1.0611500000, 3.1245100000, 9.3093200000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.4039600000, 0.4242350000, 0.4810490000, 0.6456130000, 1.1316600000, 2.5858000000, 6.9450000000", \
                        "0.4111580000, 0.4314060000, 0.4881440000, 0.6528300000, 1.1389000000, 2.5930400000, 6.9522500000", \
                        "0.4348150000, 0.4549810000, 0.5118190000, 0.6765010000, 1.1623900000, 2.6166400000, 6.9758600000", \
                        "0.5067270000, 0.5269150000, 0.5836990000, 0.7484300000, 1.2343500000, 2.6886300000, 7.0478700000", \
                        "0.7154830000, 0.7357030000, 0.7924570000, 0.9570730000, 1.4431300000, 2.8973600000, 7.2565600000", \
                        "1.2375300000, 1.2580500000, 1.3150600000, 1.4801200000, 1.9663700000, 3.4208500000, 7.7801100000", \
                        "2.2710800000, 2.2946800000, 2.3534700000, 2.5186300000, 3.0046900000, 4.4587200000, 8.8169100000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0470230000, 0.0709819000, 0.1457240000, 0.3739110000, 1.0607200000, 3.1211500000, 9.2992000000", \
                        "0.0469523000, 0.0709492000, 0.1457270000, 0.3739230000, 1.0608200000, 3.1211500000, 9.2991700000", \
                        "0.0469683000, 0.0709320000, 0.1457550000, 0.3739080000, 1.0606900000, 3.1211500000, 9.2992000000", \
                        "0.0471248000, 0.0709167000, 0.1457300000, 0.3739230000, 1.0608300000, 3.1211500000, 9.2992000000", \
                        "0.0469873000, 0.0709762000, 0.1457770000, 0.3739190000, 1.0607700000, 3.1211500000, 9.2991800000", \
                        "0.0495234000, 0.0726951000, 0.1466560000, 0.3745230000, 1.0604500000, 3.1211000000, 9.2991700000", \
                        "0.0611665000, 0.0818155000, 0.1509570000, 0.3760430000, 1.0614500000, 3.1212600000, 9.2992200000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0028894437;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0028432312;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0031401000, 0.0031294680, 0.0031261000, 0.0031256880, 0.0031303400, 0.0031415280, 0.0031573960");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0031000640, -0.0031008640, -0.0030975520, -0.0030957080, -0.0030942240, -0.0030918640, -0.0030900880");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029356562;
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
                    values("0.4683280000, 4.1666666667, 8.3333333333");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        }
}
