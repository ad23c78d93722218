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
            capacitance : 0.0018161750;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018159062;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0165661600, 0.0164871200, 0.0163405600, 0.0161487920, 0.0159736000, 0.0160491920, 0.0168991200");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0126991040, 0.0126500720, 0.0125313600, 0.0122760080, 0.0120549280, 0.0121471920, 0.0131247760");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018164438;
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
            capacitance : 0.0015320656;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015251750;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0079716628, 0.0079416284, 0.0078983276, 0.0078556940, 0.0078285996, 0.0078284720, 0.0079546040");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0051861412, 0.0051668440, 0.0051456288, 0.0051067100, 0.0050424112, 0.0050080668, 0.0051287840");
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
                    values("0.0187357760, 0.0175598656, 0.0139359744, 0.0028255680, -0.0308306560, -0.1314987840, -0.4317051840", \
                        "0.0187438480, 0.0175645776, 0.0139395664, 0.0028296400, -0.0308277040, -0.1315011120, -0.4316948720", \
                        "0.0187537600, 0.0175700096, 0.0139414784, 0.0028302720, -0.0308275520, -0.1314961600, -0.4316968000", \
                        "0.0187823920, 0.0175898416, 0.0139544304, 0.0028438640, -0.0308110800, -0.1314761680, -0.4316777680", \
                        "0.0188676320, 0.0176670816, 0.0140236704, 0.0029134240, -0.0307364000, -0.1313909280, -0.4315979680", \
                        "0.0189825680, 0.0177760976, 0.0141322064, 0.0030157200, -0.0306409840, -0.1312748720, -0.4314817520", \
                        "0.0191288240, 0.0179217136, 0.0142735024, 0.0031530160, -0.0304969680, -0.1311319760, -0.4313268560");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0221663360, 0.0234793856, 0.0273687744, 0.0388618880, 0.0728427840, 0.1741223360, 0.4764388160", \
                        "0.0221704080, 0.0234852176, 0.0273723664, 0.0388646800, 0.0728442960, 0.1741249680, 0.4764398480", \
                        "0.0221696000, 0.0234834496, 0.0273702784, 0.0388613120, 0.0728399680, 0.1741204800, 0.4764385600", \
                        "0.0221110320, 0.0234229616, 0.0273064304, 0.0387985840, 0.0727732400, 0.1740542320, 0.4763755120", \
                        "0.0220237920, 0.0233229216, 0.0272065504, 0.0386849440, 0.0726620000, 0.1739345120, 0.4762685920", \
                        "0.0219192080, 0.0232208976, 0.0270931664, 0.0385618000, 0.0725303760, 0.1737926480, 0.4761283280", \
                        "0.0217902640, 0.0230885936, 0.0269509424, 0.0384027760, 0.0723646320, 0.1736310640, 0.4759411440");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0272117720, 0.0260058216, 0.0223638504, 0.0112790840, -0.0222757000, -0.1227926680, -0.4228691080", \
                        "0.0271160200, 0.0259126696, 0.0222702984, 0.0111880120, -0.0223663320, -0.1228859800, -0.4229675400", \
                        "0.0269872400, 0.0257799296, 0.0221354784, 0.0110575120, -0.0224946720, -0.1230204000, -0.4231042400", \
                        "0.0268666440, 0.0256518136, 0.0219977224, 0.0109202360, -0.0226199080, -0.1231447560, -0.4232335960", \
                        "0.0267295360, 0.0255003056, 0.0218201744, 0.0107257280, -0.0227612960, -0.1232395440, -0.4233223440", \
                        "0.0265439680, 0.0252931776, 0.0215692464, 0.0104317600, -0.0230313840, -0.1234249120, -0.4234582720", \
                        "0.0271562720, 0.0258662416, 0.0220652704, 0.0108183840, -0.0227298000, -0.1231145680, -0.4230876880");
                }
                related_pin : "RESET_B";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            max_capacitance : 0.0880823567;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.6444160000, 0.6552870000, 0.6825440000, 0.7452450000, 0.8914980000, 1.2837400000, 2.4421500000", \
                        "0.6520050000, 0.6628530000, 0.6901400000, 0.7528440000, 0.8991020000, 1.2913400000, 2.4497400000", \
                        "0.6736530000, 0.6845240000, 0.7118080000, 0.7744790000, 0.9207270000, 1.3130000000, 2.4713700000", \
                        "0.7351430000, 0.7460060000, 0.7732870000, 0.8359620000, 0.9822490000, 1.3745200000, 2.5329100000", \
                        "0.8709120000, 0.8818310000, 0.9090670000, 0.9718430000, 1.1181200000, 1.5104400000, 2.6688000000", \
                        "1.1005800000, 1.1114200000, 1.1387500000, 1.2014700000, 1.3477400000, 1.7401300000, 2.8985100000", \
                        "1.4369600000, 1.4478300000, 1.4751300000, 1.5378500000, 1.6842100000, 2.0766100000, 3.2350400000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.5340690000, 0.5475430000, 0.5852250000, 0.6906920000, 0.9965490000, 1.9033300000, 4.6067400000", \
                        "0.5416550000, 0.5551690000, 0.5928320000, 0.6983050000, 1.0041400000, 1.9109000000, 4.6143500000", \
                        "0.5630960000, 0.5766220000, 0.6142710000, 0.7197630000, 1.0256000000, 1.9323500000, 4.6358500000", \
                        "0.6233070000, 0.6368120000, 0.6745000000, 0.7799840000, 1.0858100000, 1.9925700000, 4.6960700000", \
                        "0.7609630000, 0.7743170000, 0.8120870000, 0.9174850000, 1.2233300000, 2.1300200000, 4.8336600000", \
                        "0.9992450000, 1.0127200000, 1.0504000000, 1.1559000000, 1.4617100000, 2.3684500000, 5.0720700000", \
                        "1.3687700000, 1.3822800000, 1.4199700000, 1.5254800000, 1.8314000000, 2.7381800000, 5.4417500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0753396000, 0.0823195000, 0.1020120000, 0.1579950000, 0.3221800000, 0.8347750000, 2.4069100000", \
                        "0.0753566000, 0.0823388000, 0.1020080000, 0.1579440000, 0.3221790000, 0.8348020000, 2.4069000000", \
                        "0.0753628000, 0.0823394000, 0.1019690000, 0.1580000000, 0.3221830000, 0.8348000000, 2.4069100000", \
                        "0.0753618000, 0.0823504000, 0.1020190000, 0.1579730000, 0.3221770000, 0.8348030000, 2.4066900000", \
                        "0.0753692000, 0.0823654000, 0.1020210000, 0.1580020000, 0.3221700000, 0.8347650000, 2.4069100000", \
                        "0.0754128000, 0.0824058000, 0.1020190000, 0.1579670000, 0.3221120000, 0.8347810000, 2.4064600000", \
                        "0.0754898000, 0.0824702000, 0.1020970000, 0.1578890000, 0.3221680000, 0.8347750000, 2.4068500000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0914444000, 0.1068920000, 0.1533200000, 0.2916500000, 0.7164030000, 1.9899500000, 5.7927300000", \
                        "0.0914909000, 0.1068770000, 0.1533230000, 0.2916460000, 0.7163790000, 1.9900400000, 5.7927500000", \
                        "0.0914855000, 0.1068880000, 0.1533210000, 0.2916510000, 0.7163860000, 1.9896100000, 5.7926400000", \
                        "0.0914638000, 0.1068980000, 0.1533310000, 0.2916340000, 0.7164000000, 1.9900500000, 5.7927100000", \
                        "0.0914629000, 0.1069130000, 0.1533310000, 0.2916550000, 0.7164940000, 1.9898600000, 5.7927100000", \
                        "0.0914859000, 0.1069470000, 0.1533570000, 0.2916720000, 0.7163410000, 1.9896200000, 5.7925700000", \
                        "0.0917404000, 0.1071260000, 0.1535170000, 0.2917290000, 0.7164040000, 1.9895500000, 5.7926200000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.3337460000, 0.3452610000, 0.3743980000, 0.4424600000, 0.5961880000, 0.9915120000, 2.1486800000", \
                        "0.3410540000, 0.3525720000, 0.3817310000, 0.4498270000, 0.6035810000, 0.9988690000, 2.1560400000", \
                        "0.3647590000, 0.3762930000, 0.4054450000, 0.4735860000, 0.6273430000, 1.0226100000, 2.1797700000", \
                        "0.4367910000, 0.4482560000, 0.4773330000, 0.5454800000, 0.6993190000, 1.0944500000, 2.2516500000", \
                        "0.6454830000, 0.6568580000, 0.6858290000, 0.7539060000, 0.9077080000, 1.3023800000, 2.4598000000", \
                        "1.1603200000, 1.1742900000, 1.2087300000, 1.2853700000, 1.4450800000, 1.8367000000, 2.9944200000", \
                        "2.1689800000, 2.1909400000, 2.2441300000, 2.3496600000, 2.5208500000, 2.9088900000, 4.0659100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0801926000, 0.0878834000, 0.1098280000, 0.1712130000, 0.3389780000, 0.8459420000, 2.4041000000", \
                        "0.0802048000, 0.0878867000, 0.1098360000, 0.1712610000, 0.3389830000, 0.8459220000, 2.4040700000", \
                        "0.0802301000, 0.0878842000, 0.1098410000, 0.1712500000, 0.3389720000, 0.8459240000, 2.4041000000", \
                        "0.0802393000, 0.0879024000, 0.1098680000, 0.1712760000, 0.3391700000, 0.8455160000, 2.4040900000", \
                        "0.0803200000, 0.0880228000, 0.1100250000, 0.1712990000, 0.3393440000, 0.8419310000, 2.4040600000", \
                        "0.1081350000, 0.1152100000, 0.1355370000, 0.1919240000, 0.3433450000, 0.8328300000, 2.4040500000", \
                        "0.1929470000, 0.2043490000, 0.2236520000, 0.2692040000, 0.3711900000, 0.8336710000, 2.4051800000");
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
                    values("0.0209413760, 0.0197758208, 0.0160946304, 0.0047094720, -0.0296708160, -0.1329293440, -0.4426611840", \
                        "0.0209451280, 0.0197811728, 0.0160990224, 0.0047125840, -0.0296686640, -0.1329265520, -0.4426599920", \
                        "0.0209444800, 0.0197790848, 0.0160961344, 0.0047093760, -0.0296729920, -0.1329310400, -0.4426638400", \
                        "0.0208860720, 0.0197184368, 0.0160326064, 0.0046458480, -0.0297387600, -0.1329982480, -0.4427321680", \
                        "0.0207991520, 0.0196195168, 0.0159349664, 0.0045373280, -0.0298488800, -0.1331139680, -0.4428454880", \
                        "0.0206945680, 0.0195178128, 0.0158212624, 0.0044165840, -0.0299853040, -0.1332535920, -0.4429947120", \
                        "0.0205662640, 0.0193872688, 0.0156857584, 0.0042665200, -0.0301539280, -0.1334409360, -0.4431956560");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0200250560, 0.0213982208, 0.0253634304, 0.0369787520, 0.0714067840, 0.1746368960, 0.4837997760", \
                        "0.0200329680, 0.0214027728, 0.0253676624, 0.0369847440, 0.0714106960, 0.1746347280, 0.4838104080", \
                        "0.0200427200, 0.0214080448, 0.0253687744, 0.0369850560, 0.0714119680, 0.1746414400, 0.4838123200", \
                        "0.0200713520, 0.0214278768, 0.0253828464, 0.0370018480, 0.0714350000, 0.1746663920, 0.4838420720", \
                        "0.0201562720, 0.0215043168, 0.0254501664, 0.0370461280, 0.0715250400, 0.1747738720, 0.4839575520", \
                        "0.0202710480, 0.0216138128, 0.0255612624, 0.0371439440, 0.0716463760, 0.1749648080, 0.4841996880", \
                        "0.0204174640, 0.0217573488, 0.0256974384, 0.0372814000, 0.0717894320, 0.1751952240, 0.4846557040");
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
                    values("0.0285092920, 0.0298674168, 0.0338400264, 0.0454791080, 0.0799668200, 0.1832563720, 0.4924716520", \
                        "0.0284133400, 0.0297735848, 0.0337436744, 0.0453829160, 0.0798694280, 0.1831588200, 0.4923721000", \
                        "0.0282850800, 0.0296418448, 0.0336088944, 0.0452484160, 0.0797362080, 0.1830249600, 0.4922394400", \
                        "0.0281657640, 0.0295174488, 0.0334802584, 0.0451181800, 0.0796065320, 0.1828969240, 0.4921150040", \
                        "0.0280345360, 0.0293804608, 0.0333320304, 0.0449360720, 0.0794551040, 0.1827541360, 0.4919746160", \
                        "0.0278504080, 0.0291820928, 0.0331154224, 0.0447206640, 0.0792604960, 0.1826103280, 0.4918680080", \
                        "0.0284777920, 0.0297953168, 0.0337022064, 0.0452962080, 0.0798742800, 0.1832883520, 0.4927064320");
                }
            }
            max_capacitance : 0.0575705472;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.5804230000, 0.5936580000, 0.6254310000, 0.7060770000, 0.9376780000, 1.6308000000, 3.7086600000", \
                        "0.5880310000, 0.6012740000, 0.6330450000, 0.7136880000, 0.9452790000, 1.6384000000, 3.7163000000", \
                        "0.6094710000, 0.6227260000, 0.6544820000, 0.7351480000, 0.9667380000, 1.6598600000, 3.7377800000", \
                        "0.6696660000, 0.6829260000, 0.7147090000, 0.7953760000, 1.0269500000, 1.7200500000, 3.7979500000", \
                        "0.8073080000, 0.8204360000, 0.8522990000, 0.9328970000, 1.1644900000, 1.8575500000, 3.9354800000", \
                        "1.0456000000, 1.0588400000, 1.0906200000, 1.1713100000, 1.4028400000, 2.0959700000, 4.1738500000", \
                        "1.4151500000, 1.4284100000, 1.4602100000, 1.5409000000, 1.7724500000, 2.4655300000, 4.5434000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.7111700000, 0.7311410000, 0.7874470000, 0.9513570000, 1.4377500000, 2.8936400000, 7.2579100000", \
                        "0.7187520000, 0.7387180000, 0.7950400000, 0.9589900000, 1.4453600000, 2.9012500000, 7.2655000000", \
                        "0.7403930000, 0.7603880000, 0.8167000000, 0.9805940000, 1.4669500000, 2.9229000000, 7.2871100000", \
                        "0.8018950000, 0.8218670000, 0.8781890000, 1.0420800000, 1.5284900000, 2.9843300000, 7.3486600000", \
                        "0.9376690000, 0.9576920000, 1.0139600000, 1.1779800000, 1.6643400000, 3.1202300000, 7.4844800000", \
                        "1.1673400000, 1.1872800000, 1.2436400000, 1.4075600000, 1.8939200000, 3.3498300000, 7.7140900000", \
                        "1.5037200000, 1.5236700000, 1.5799900000, 1.7439100000, 2.2303300000, 3.6862400000, 8.0504500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0302756000, 0.0417523000, 0.0744026000, 0.1732610000, 0.4815730000, 1.4148600000, 4.2123200000", \
                        "0.0302997000, 0.0417860000, 0.0744242000, 0.1732700000, 0.4815640000, 1.4148000000, 4.2122800000", \
                        "0.0303022000, 0.0417387000, 0.0744225000, 0.1732650000, 0.4815610000, 1.4145200000, 4.2121600000", \
                        "0.0302908000, 0.0417778000, 0.0743851000, 0.1732900000, 0.4815570000, 1.4147800000, 4.2124100000", \
                        "0.0302880000, 0.0417774000, 0.0743853000, 0.1732600000, 0.4815570000, 1.4148400000, 4.2124100000", \
                        "0.0302762000, 0.0417440000, 0.0744081000, 0.1732630000, 0.4815570000, 1.4145500000, 4.2122500000", \
                        "0.0303158000, 0.0417657000, 0.0744038000, 0.1732980000, 0.4815620000, 1.4146900000, 4.2122000000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0454031000, 0.0693443000, 0.1442440000, 0.3731100000, 1.0609900000, 3.1244800000, 9.3093500000", \
                        "0.0453787000, 0.0693522000, 0.1442800000, 0.3730990000, 1.0609900000, 3.1245300000, 9.3093200000", \
                        "0.0453530000, 0.0693831000, 0.1442950000, 0.3731180000, 1.0609900000, 3.1245300000, 9.3093500000", \
                        "0.0454017000, 0.0693919000, 0.1442430000, 0.3731100000, 1.0609900000, 3.1243400000, 9.3092700000", \
                        "0.0454147000, 0.0693865000, 0.1442660000, 0.3731180000, 1.0610100000, 3.1244800000, 9.3093500000", \
                        "0.0454018000, 0.0693398000, 0.1443020000, 0.3730850000, 1.0610600000, 3.1245200000, 9.3093400000", \
                        "0.0454012000, 0.0693980000, 0.1442740000, 0.3731180000, 1.0610100000, 3.1245000000, 9.3093600000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.4038330000, 0.4241540000, 0.4809680000, 0.6456180000, 1.1315600000, 2.5858300000, 6.9450500000", \
                        "0.4111360000, 0.4314510000, 0.4882700000, 0.6529210000, 1.1388300000, 2.5931400000, 6.9523500000", \
                        "0.4348770000, 0.4551930000, 0.5120010000, 0.6766690000, 1.1625800000, 2.6169100000, 6.9761000000", \
                        "0.5069070000, 0.5271970000, 0.5839950000, 0.7486800000, 1.2346100000, 2.6889300000, 7.0481200000", \
                        "0.7156550000, 0.7359410000, 0.7927480000, 0.9573660000, 1.4433500000, 2.8976400000, 7.2568200000", \
                        "1.2379300000, 1.2586100000, 1.3155600000, 1.4807000000, 1.9670300000, 3.4214100000, 7.7806900000", \
                        "2.2710900000, 2.2945700000, 2.3533900000, 2.5185500000, 3.0046600000, 4.4585900000, 8.8169400000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0466392000, 0.0706967000, 0.1456690000, 0.3737630000, 1.0603600000, 3.1211400000, 9.2992300000", \
                        "0.0466451000, 0.0707453000, 0.1456810000, 0.3737860000, 1.0603900000, 3.1211400000, 9.2992300000", \
                        "0.0466541000, 0.0707385000, 0.1456800000, 0.3737710000, 1.0604300000, 3.1210400000, 9.2992300000", \
                        "0.0466743000, 0.0707293000, 0.1456650000, 0.3737770000, 1.0603800000, 3.1210800000, 9.2992300000", \
                        "0.0466633000, 0.0707338000, 0.1456790000, 0.3737730000, 1.0603500000, 3.1211300000, 9.2992300000", \
                        "0.0489846000, 0.0724471000, 0.1465940000, 0.3743570000, 1.0601100000, 3.1209100000, 9.2992300000", \
                        "0.0603401000, 0.0812941000, 0.1507420000, 0.3759860000, 1.0611700000, 3.1212600000, 9.2991800000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0028896969;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0028429875;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0031412280, 0.0031299800, 0.0031266400, 0.0031254760, 0.0031306640, 0.0031412720, 0.0031564480");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0030999840, -0.0031010240, -0.0030976680, -0.0030960880, -0.0030940960, -0.0030920320, -0.0030896320");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029364062;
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
