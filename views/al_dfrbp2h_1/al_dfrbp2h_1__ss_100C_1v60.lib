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
            value : 0.0328635200;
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
            value : 0.0283089600;
            when : "RESET_B&CLK&D&!Q&Q_N";
        }
        area : 2.5024000000;
        cell_leakage_power : 0.0299246933;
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
            capacitance : 0.0018158375;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018156812;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0165668800, 0.0164882400, 0.0163414400, 0.0161487840, 0.0159739040, 0.0160490480, 0.0168994400");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0126999520, 0.0126507280, 0.0125314960, 0.0122752400, 0.0120543120, 0.0121472080, 0.0131246720");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018159937;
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
            capacitance : 0.0015319562;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015251375;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0079710516, 0.0079414420, 0.0078980996, 0.0078557868, 0.0078286096, 0.0078284720, 0.0079547840");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0051868880, 0.0051670972, 0.0051457864, 0.0051064788, 0.0050421688, 0.0050081944, 0.0051284028");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015387750;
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
                    values("0.0187346080, 0.0175561376, 0.0139344864, 0.0028287200, -0.0308252640, -0.1314948320, -0.4317045920", \
                        "0.0187414320, 0.0175548016, 0.0139341104, 0.0028304240, -0.0308330000, -0.1315030480, -0.4317000080", \
                        "0.0187512240, 0.0175652336, 0.0139381424, 0.0028339760, -0.0308318480, -0.1314998160, -0.4317001360", \
                        "0.0187802800, 0.0175845296, 0.0139532784, 0.0028475120, -0.0308120720, -0.1314722000, -0.4316741200", \
                        "0.0188783280, 0.0176758576, 0.0140383664, 0.0029306800, -0.0307249040, -0.1313783120, -0.4315875920", \
                        "0.0189766320, 0.0177676016, 0.0141321904, 0.0030187440, -0.0306491600, -0.1312760080, -0.4314740880", \
                        "0.0191159680, 0.0179091776, 0.0142608064, 0.0031459200, -0.0305074240, -0.1311381120, -0.4313305920");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0221606880, 0.0234748576, 0.0273648864, 0.0388557600, 0.0727979360, 0.1741374880, 0.4764347680", \
                        "0.0221615920, 0.0234778416, 0.0273712304, 0.0388536240, 0.0727873200, 0.1741339120, 0.4764359920", \
                        "0.0221672240, 0.0234745136, 0.0273667824, 0.0388469360, 0.0727735920, 0.1741267440, 0.4764352240", \
                        "0.0221063600, 0.0234141296, 0.0273009584, 0.0387827120, 0.0727124080, 0.1740646000, 0.4763746800", \
                        "0.0220298480, 0.0233358576, 0.0272108464, 0.0386846000, 0.0726270960, 0.1739623280, 0.4762772080", \
                        "0.0219225520, 0.0232188016, 0.0270958704, 0.0385600240, 0.0724714800, 0.1738182320, 0.4761299120", \
                        "0.0217871680, 0.0230848576, 0.0269484864, 0.0383875200, 0.0723109760, 0.1736439680, 0.4759444480");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0272057560, 0.0259979656, 0.0223565144, 0.0112784280, -0.0222866360, -0.1227951240, -0.4228740040", \
                        "0.0271129000, 0.0259046696, 0.0222627784, 0.0111887320, -0.0223705720, -0.1228876200, -0.4229697000", \
                        "0.0269798760, 0.0257692456, 0.0221256344, 0.0110549080, -0.0224999560, -0.1230229640, -0.4231074440", \
                        "0.0268595720, 0.0256388616, 0.0219859304, 0.0109101240, -0.0226260600, -0.1231489080, -0.4232404680", \
                        "0.0267158600, 0.0254844696, 0.0218038584, 0.0107158120, -0.0227683720, -0.1232473400, -0.4233287400", \
                        "0.0265253440, 0.0252701536, 0.0215457024, 0.0104169760, -0.0230454880, -0.1234365360, -0.4234697360", \
                        "0.0271527160, 0.0258566856, 0.0220592344, 0.0108253080, -0.0227278360, -0.1231120040, -0.4230864840");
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
                    values("0.6445900000, 0.6554650000, 0.6826850000, 0.7454730000, 0.8917720000, 1.2839700000, 2.4423600000", \
                        "0.6521210000, 0.6629650000, 0.6902080000, 0.7529690000, 0.8992020000, 1.2915200000, 2.4498700000", \
                        "0.6736980000, 0.6846040000, 0.7118480000, 0.7746050000, 0.9208560000, 1.3131300000, 2.4715400000", \
                        "0.7351850000, 0.7460880000, 0.7733560000, 0.8361430000, 0.9824280000, 1.3747100000, 2.5331900000", \
                        "0.8713690000, 0.8822480000, 0.9095250000, 0.9721990000, 1.1185800000, 1.5108300000, 2.6691800000", \
                        "1.1004200000, 1.1112600000, 1.1385500000, 1.2013500000, 1.3477200000, 1.7399900000, 2.8983100000", \
                        "1.4370100000, 1.4478900000, 1.4751700000, 1.5379000000, 1.6842900000, 2.0767400000, 3.2351400000");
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
                    values("0.0755491000, 0.0825716000, 0.1021620000, 0.1584150000, 0.3224360000, 0.8350980000, 2.4067800000", \
                        "0.0756043000, 0.0825390000, 0.1021940000, 0.1584180000, 0.3224380000, 0.8350900000, 2.4067900000", \
                        "0.0755777000, 0.0825856000, 0.1021950000, 0.1584070000, 0.3224260000, 0.8350890000, 2.4068700000", \
                        "0.0756214000, 0.0825755000, 0.1022130000, 0.1583980000, 0.3223990000, 0.8350870000, 2.4069300000", \
                        "0.0755921000, 0.0826115000, 0.1022260000, 0.1583950000, 0.3224140000, 0.8350950000, 2.4067700000", \
                        "0.0756568000, 0.0826465000, 0.1022510000, 0.1584020000, 0.3223070000, 0.8350630000, 2.4068700000", \
                        "0.0756866000, 0.0827392000, 0.1022570000, 0.1584270000, 0.3224020000, 0.8350950000, 2.4068900000");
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
                        "0.0915858000, 0.1070320000, 0.1533990000, 0.2916900000, 0.7162480000, 1.9901300000, 5.7925500000", \
                        "0.0918165000, 0.1072700000, 0.1535510000, 0.2917880000, 0.7165410000, 1.9900400000, 5.7926600000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.3336750000, 0.3451980000, 0.3743200000, 0.4424520000, 0.5962210000, 0.9915370000, 2.1486800000", \
                        "0.3408530000, 0.3523970000, 0.3815690000, 0.4497320000, 0.6035710000, 0.9988170000, 2.1559600000", \
                        "0.3644760000, 0.3759770000, 0.4051660000, 0.4733520000, 0.6271780000, 1.0224200000, 2.1795300000", \
                        "0.4363990000, 0.4478700000, 0.4769620000, 0.5450970000, 0.6990860000, 1.0942500000, 2.2513900000", \
                        "0.6451020000, 0.6564710000, 0.6854290000, 0.7535520000, 0.9074910000, 1.3020700000, 2.4595600000", \
                        "1.1596500000, 1.1735800000, 1.2080300000, 1.2847500000, 1.4444100000, 1.8360700000, 2.9938700000", \
                        "2.1689100000, 2.1908300000, 2.2440300000, 2.3493100000, 2.5208200000, 2.9089100000, 4.0659500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0804793000, 0.0881763000, 0.1101290000, 0.1714780000, 0.3390950000, 0.8462620000, 2.4042300000", \
                        "0.0805100000, 0.0881866000, 0.1101440000, 0.1716490000, 0.3391000000, 0.8462440000, 2.4041400000", \
                        "0.0804985000, 0.0881816000, 0.1101200000, 0.1716380000, 0.3390910000, 0.8462600000, 2.4041800000", \
                        "0.0805292000, 0.0881096000, 0.1101720000, 0.1716280000, 0.3392760000, 0.8457880000, 2.4042400000", \
                        "0.0805804000, 0.0882600000, 0.1102710000, 0.1716590000, 0.3395000000, 0.8422300000, 2.4041600000", \
                        "0.1085860000, 0.1156760000, 0.1359420000, 0.1923090000, 0.3436930000, 0.8331960000, 2.4041900000", \
                        "0.1936380000, 0.2045740000, 0.2241510000, 0.2698280000, 0.3717130000, 0.8339580000, 2.4052900000");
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
                    values("0.0209352480, 0.0197712928, 0.0160913824, 0.0047054240, -0.0296769440, -0.1329351520, -0.4426735520", \
                        "0.0209387120, 0.0197784368, 0.0160975664, 0.0047024880, -0.0296774800, -0.1329406480, -0.4426726480", \
                        "0.0209433840, 0.0197749488, 0.0160926384, 0.0047004400, -0.0296905680, -0.1329458960, -0.4426746960", \
                        "0.0208806000, 0.0197144048, 0.0160272944, 0.0046360560, -0.0297507920, -0.1330075600, -0.4427394000", \
                        "0.0208072880, 0.0196377328, 0.0159439024, 0.0045421040, -0.0298447440, -0.1331066320, -0.4428447120", \
                        "0.0207007920, 0.0195206768, 0.0158260464, 0.0044200880, -0.0299923600, -0.1332492880, -0.4430001680", \
                        "0.0205660480, 0.0193891328, 0.0156877824, 0.0042640640, -0.0301605440, -0.1334465920, -0.4432005120");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0200206880, 0.0213895328, 0.0253483424, 0.0369763040, 0.0714065760, 0.1746344480, 0.4837925280", \
                        "0.0200275120, 0.0213886768, 0.0253462064, 0.0369776880, 0.0713994800, 0.1746244720, 0.4837969520", \
                        "0.0200373040, 0.0213971888, 0.0253508784, 0.0369839600, 0.0714039920, 0.1746301040, 0.4838025840", \
                        "0.0200663600, 0.0214184048, 0.0253664944, 0.0370003760, 0.0714325680, 0.1746623600, 0.4838412400", \
                        "0.0201637680, 0.0215050928, 0.0254445424, 0.0370504240, 0.0715320560, 0.1747792880, 0.4839597680", \
                        "0.0202612720, 0.0216011568, 0.0255444464, 0.0370996080, 0.0716420400, 0.1749583920, 0.4842012720", \
                        "0.0204010880, 0.0217414528, 0.0256677824, 0.0372170240, 0.0717741760, 0.1751825280, 0.4846398080");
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
                    values("0.0285018360, 0.0298550408, 0.0338247704, 0.0454744920, 0.0799540840, 0.1832466360, 0.4924575160", \
                        "0.0284086600, 0.0297624248, 0.0337296744, 0.0453798360, 0.0798631080, 0.1831498200, 0.4923611000", \
                        "0.0282761960, 0.0296276408, 0.0335931704, 0.0452408120, 0.0797291240, 0.1830143560, 0.4922296360", \
                        "0.0281570920, 0.0295009768, 0.0334617064, 0.0451073880, 0.0795981000, 0.1828850920, 0.4921023720", \
                        "0.0280203000, 0.0293622248, 0.0333052344, 0.0449170760, 0.0794486680, 0.1827456600, 0.4919673400", \
                        "0.0278313440, 0.0291570688, 0.0330807184, 0.0446618000, 0.0792410320, 0.1825907440, 0.4918468240", \
                        "0.0284756760, 0.0297881608, 0.0336824104, 0.0452584120, 0.0798688040, 0.1832840760, 0.4926973560");
                }
            }
            max_capacitance : 0.0575630702;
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
                    values("0.7115440000, 0.7314310000, 0.7876860000, 0.9517190000, 1.4381900000, 2.8939900000, 7.2581900000", \
                        "0.7190830000, 0.7389210000, 0.7951870000, 0.9592140000, 1.4456200000, 2.9014300000, 7.2657000000", \
                        "0.7406570000, 0.7605480000, 0.8168280000, 0.9808510000, 1.4672400000, 2.9230300000, 7.2873700000", \
                        "0.8021500000, 0.8220510000, 0.8783340000, 1.0423800000, 1.5288200000, 2.9845800000, 7.3490200000", \
                        "0.9383130000, 0.9582270000, 1.0145000000, 1.1784200000, 1.6649200000, 3.1207400000, 7.4849500000", \
                        "1.1673900000, 1.1872300000, 1.2435200000, 1.4075500000, 1.8940400000, 3.3497400000, 7.7139900000", \
                        "1.5039900000, 1.5238600000, 1.5801600000, 1.7441000000, 2.2305600000, 3.6864600000, 8.0506500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0306191000, 0.0420177000, 0.0746571000, 0.1734300000, 0.4817490000, 1.4148900000, 4.2124000000", \
                        "0.0305179000, 0.0420237000, 0.0746885000, 0.1734500000, 0.4817540000, 1.4150800000, 4.2122900000", \
                        "0.0305419000, 0.0419612000, 0.0747122000, 0.1734680000, 0.4817550000, 1.4151600000, 4.2123200000", \
                        "0.0306267000, 0.0419939000, 0.0746943000, 0.1734790000, 0.4817540000, 1.4151800000, 4.2124300000", \
                        "0.0305535000, 0.0420117000, 0.0746438000, 0.1734510000, 0.4817500000, 1.4148200000, 4.2123500000", \
                        "0.0305523000, 0.0419900000, 0.0746846000, 0.1734140000, 0.4817400000, 1.4151900000, 4.2123400000", \
                        "0.0305682000, 0.0420218000, 0.0746969000, 0.1734890000, 0.4817520000, 1.4148800000, 4.2122100000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0458427000, 0.0695250000, 0.1444250000, 0.3732560000, 1.0613400000, 3.1245400000, 9.3093400000", \
                        "0.0457050000, 0.0694598000, 0.1443720000, 0.3732580000, 1.0613400000, 3.1242000000, 9.3093400000", \
                        "0.0457622000, 0.0695500000, 0.1443760000, 0.3732570000, 1.0611500000, 3.1242000000, 9.3093400000", \
                        "0.0457045000, 0.0694594000, 0.1443500000, 0.3732640000, 1.0611900000, 3.1242000000, 9.3093400000", \
                        "0.0457417000, 0.0695935000, 0.1443130000, 0.3732640000, 1.0612200000, 3.1245400000, 9.3093300000", \
                        "0.0457413000, 0.0695004000, 0.1443120000, 0.3732360000, 1.0610800000, 3.1242700000, 9.3093400000", \
                        "0.0458334000, 0.0694856000, 0.1444070000, 0.3731280000, 1.0611300000, 3.1245100000, 9.3092500000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.4039840000, 0.4242390000, 0.4810490000, 0.6456260000, 1.1316200000, 2.5859200000, 6.9450100000", \
                        "0.4111580000, 0.4314000000, 0.4881930000, 0.6529100000, 1.1389200000, 2.5930300000, 6.9522400000", \
                        "0.4347830000, 0.4550080000, 0.5118810000, 0.6764050000, 1.1624000000, 2.6165900000, 6.9758200000", \
                        "0.5067240000, 0.5269690000, 0.5837360000, 0.7483850000, 1.2343300000, 2.6886000000, 7.0478500000", \
                        "0.7154770000, 0.7356660000, 0.7924570000, 0.9570860000, 1.4431700000, 2.8973000000, 7.2565500000", \
                        "1.2375100000, 1.2580800000, 1.3149800000, 1.4801200000, 1.9664000000, 3.4209000000, 7.7800800000", \
                        "2.2710800000, 2.2946800000, 2.3534700000, 2.5186300000, 3.0046900000, 4.4587200000, 8.8169100000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0470180000, 0.0709832000, 0.1457570000, 0.3738700000, 1.0608100000, 3.1211500000, 9.2992200000", \
                        "0.0469524000, 0.0709210000, 0.1457540000, 0.3739070000, 1.0606600000, 3.1211500000, 9.2991900000", \
                        "0.0470395000, 0.0709353000, 0.1457580000, 0.3739200000, 1.0608200000, 3.1211500000, 9.2992000000", \
                        "0.0469864000, 0.0709200000, 0.1457280000, 0.3739230000, 1.0608300000, 3.1211500000, 9.2992200000", \
                        "0.0470532000, 0.0709194000, 0.1457770000, 0.3739160000, 1.0607700000, 3.1211500000, 9.2991900000", \
                        "0.0495234000, 0.0726951000, 0.1466560000, 0.3744850000, 1.0605000000, 3.1211000000, 9.2991800000", \
                        "0.0611665000, 0.0818157000, 0.1509570000, 0.3761340000, 1.0614100000, 3.1212600000, 9.2992300000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0028891125;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0028429125;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0031389640, 0.0031289800, 0.0031256440, 0.0031253080, 0.0031303400, 0.0031412560, 0.0031563240");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0030998480, -0.0031009400, -0.0030974040, -0.0030957840, -0.0030942240, -0.0030919000, -0.0030902560");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029353125;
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
