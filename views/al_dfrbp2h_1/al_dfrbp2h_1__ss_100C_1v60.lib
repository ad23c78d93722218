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
            capacitance : 0.0018157844;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018153562;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0165670400, 0.0164868800, 0.0163414400, 0.0161475680, 0.0159731680, 0.0160491600, 0.0168991200");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0126990960, 0.0126502000, 0.0125310080, 0.0122758880, 0.0120545520, 0.0121470880, 0.0131249280");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018162125;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.5567060000, 4.1666666667, 8.3333333333");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.2778970000, 4.1666666667, 8.3333333333");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0015323156;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015254438;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0079720140, 0.0079412620, 0.0078984576, 0.0078558132, 0.0078285908, 0.0078286080, 0.0079544640");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0051857148, 0.0051670832, 0.0051455384, 0.0051068216, 0.0050421936, 0.0050081392, 0.0051288400");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015391875;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.3317370000, 1.2549600000, 1.9267800000", \
                        "-0.2485160000, 0.6770460000, 1.3426900000", \
                        "-0.4542530000, 0.4591230000, 1.1110400000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.1525620000, 0.6636790000, 0.8799450000", \
                        "-0.1348070000, 0.2894120000, 0.4619110000", \
                        "-0.1942560000, 0.2110560000, 0.3694630000");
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
                        "0.5697720000, -0.2739290000, -0.8599070000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.0719072000, -0.5125720000, -0.6686370000", \
                        "0.1620980000, -0.2274340000, -0.3742710000", \
                        "0.2117050000, -0.1708000000, -0.3127880000");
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
                    values("0.0186887440, 0.0175110736, 0.0138878224, 0.0027790160, -0.0308844080, -0.1315669360, -0.4317459760", \
                        "0.0186885200, 0.0175060496, 0.0138845584, 0.0027728720, -0.0309001520, -0.1315801200, -0.4317602800", \
                        "0.0186957120, 0.0175105216, 0.0138807104, 0.0027722240, -0.0309033600, -0.1315862080, -0.4317638080", \
                        "0.0187210720, 0.0175242016, 0.0138921504, 0.0027820640, -0.0308938400, -0.1315723680, -0.4317509280", \
                        "0.0188179280, 0.0176111376, 0.0139754064, 0.0028632400, -0.0308117040, -0.1314931120, -0.4316743920", \
                        "0.0189191520, 0.0177139616, 0.0140705504, 0.0029555040, -0.0307327200, -0.1314018080, -0.4315827680", \
                        "0.0190539520, 0.0178444416, 0.0142032704, 0.0030829440, -0.0305902400, -0.1312698880, -0.4314556480");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0221597840, 0.0234729936, 0.0273652624, 0.0388476560, 0.0727955920, 0.1741495440, 0.4764756240", \
                        "0.0221589200, 0.0234742096, 0.0273637584, 0.0388456720, 0.0727939280, 0.1741360400, 0.4764637200", \
                        "0.0221608320, 0.0234766016, 0.0273634304, 0.0388475840, 0.0727865600, 0.1741272320, 0.4764533120", \
                        "0.0221037920, 0.0234128416, 0.0272974304, 0.0387772640, 0.0727093600, 0.1740607520, 0.4763916320", \
                        "0.0220211280, 0.0233316176, 0.0272040464, 0.0386738000, 0.0726130960, 0.1739572880, 0.4762865680", \
                        "0.0219146720, 0.0232160416, 0.0270905504, 0.0385423840, 0.0724684000, 0.1738055520, 0.4761300320", \
                        "0.0217795520, 0.0230778816, 0.0269421504, 0.0383835840, 0.0723163200, 0.1736389120, 0.4759393920");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0271896360, 0.0259788856, 0.0223329144, 0.0112522680, -0.0223357560, -0.1228631240, -0.4229491240", \
                        "0.0270990040, 0.0258891336, 0.0222432424, 0.0111641160, -0.0224114680, -0.1229396360, -0.4230268760", \
                        "0.0269650720, 0.0257539216, 0.0221061904, 0.0110296640, -0.0225377600, -0.1230693680, -0.4231590480", \
                        "0.0268394040, 0.0256230936, 0.0219658824, 0.0108836760, -0.0226612680, -0.1231912760, -0.4232838360", \
                        "0.0266982400, 0.0254669296, 0.0217876384, 0.0106944720, -0.0228007120, -0.1232842800, -0.4233649600", \
                        "0.0265068640, 0.0252507536, 0.0215273824, 0.0104000160, -0.0230700080, -0.1234732960, -0.4235053360", \
                        "0.0271423840, 0.0258511536, 0.0220553024, 0.0108231760, -0.0227305680, -0.1231120960, -0.4230734960");
                }
                related_pin : "RESET_B";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            max_capacitance : 0.0880736302;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.6446490000, 0.6555580000, 0.6828340000, 0.7455240000, 0.8918540000, 1.2842400000, 2.4427000000", \
                        "0.6521300000, 0.6630150000, 0.6903260000, 0.7529210000, 0.8992660000, 1.2916800000, 2.4501300000", \
                        "0.6737480000, 0.6846430000, 0.7118960000, 0.7746080000, 0.9209250000, 1.3133200000, 2.4717800000", \
                        "0.7352590000, 0.7461450000, 0.7734180000, 0.8361250000, 0.9825020000, 1.3748800000, 2.5333400000", \
                        "0.8713480000, 0.8822710000, 0.9095140000, 0.9722070000, 1.1184700000, 1.5108500000, 2.6693000000", \
                        "1.1005000000, 1.1114000000, 1.1386800000, 1.2013900000, 1.3477400000, 1.7401300000, 2.8985900000", \
                        "1.4369500000, 1.4478700000, 1.4751600000, 1.5378900000, 1.6842900000, 2.0767000000, 3.2351500000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.5342310000, 0.5477440000, 0.5854270000, 0.6908880000, 0.9967700000, 1.9035900000, 4.6071800000", \
                        "0.5417380000, 0.5552490000, 0.5929420000, 0.6984090000, 1.0042200000, 1.9110900000, 4.6146600000", \
                        "0.5631600000, 0.5766330000, 0.6143930000, 0.7198910000, 1.0256500000, 1.9324600000, 4.6360200000", \
                        "0.6234850000, 0.6370220000, 0.6746470000, 0.7800970000, 1.0859000000, 1.9927200000, 4.6963600000", \
                        "0.7612380000, 0.7747410000, 0.8123660000, 0.9176900000, 1.2235400000, 2.1303500000, 4.8340300000", \
                        "0.9993440000, 1.0128400000, 1.0505100000, 1.1558100000, 1.4616600000, 2.3683900000, 5.0719700000", \
                        "1.3689300000, 1.3824100000, 1.4201100000, 1.5256000000, 1.8315500000, 2.7382900000, 5.4418800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0756153000, 0.0826098000, 0.1022030000, 0.1583920000, 0.3224280000, 0.8350870000, 2.4067800000", \
                        "0.0755863000, 0.0826231000, 0.1022080000, 0.1584410000, 0.3224140000, 0.8350870000, 2.4069100000", \
                        "0.0755983000, 0.0826184000, 0.1022090000, 0.1583930000, 0.3224250000, 0.8350930000, 2.4069400000", \
                        "0.0755878000, 0.0826234000, 0.1022100000, 0.1584020000, 0.3223870000, 0.8350840000, 2.4068100000", \
                        "0.0756045000, 0.0825782000, 0.1022400000, 0.1583980000, 0.3223970000, 0.8350930000, 2.4069100000", \
                        "0.0756467000, 0.0826890000, 0.1022480000, 0.1583970000, 0.3223070000, 0.8350620000, 2.4068500000", \
                        "0.0757107000, 0.0827259000, 0.1022910000, 0.1584070000, 0.3224290000, 0.8350640000, 2.4069700000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0915053000, 0.1069180000, 0.1533180000, 0.2916710000, 0.7163420000, 1.9899600000, 5.7925800000", \
                        "0.0916097000, 0.1069740000, 0.1533530000, 0.2916800000, 0.7166140000, 1.9900800000, 5.7926800000", \
                        "0.0916045000, 0.1069680000, 0.1533470000, 0.2916820000, 0.7167490000, 1.9900800000, 5.7925800000", \
                        "0.0915344000, 0.1069670000, 0.1533680000, 0.2916840000, 0.7159890000, 1.9900500000, 5.7925700000", \
                        "0.0916377000, 0.1070330000, 0.1533390000, 0.2916930000, 0.7164790000, 1.9898800000, 5.7926200000", \
                        "0.0915932000, 0.1070420000, 0.1534040000, 0.2917020000, 0.7161900000, 1.9901200000, 5.7927400000", \
                        "0.0917888000, 0.1072540000, 0.1535520000, 0.2917880000, 0.7166990000, 1.9900200000, 5.7926700000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.3337770000, 0.3452850000, 0.3744230000, 0.4425180000, 0.5964060000, 0.9914370000, 2.1486100000", \
                        "0.3409730000, 0.3524870000, 0.3816390000, 0.4498380000, 0.6037630000, 0.9987260000, 2.1558900000", \
                        "0.3645290000, 0.3760390000, 0.4052220000, 0.4733670000, 0.6273010000, 1.0223400000, 2.1794900000", \
                        "0.4364530000, 0.4479260000, 0.4770140000, 0.5451350000, 0.6992110000, 1.0941400000, 2.2513000000", \
                        "0.6451600000, 0.6565450000, 0.6854930000, 0.7535990000, 0.9075390000, 1.3018100000, 2.4591800000", \
                        "1.1595700000, 1.1735500000, 1.2080300000, 1.2847500000, 1.4443400000, 1.8355800000, 2.9931400000", \
                        "2.1691300000, 2.1910400000, 2.2444300000, 2.3490500000, 2.5208100000, 2.9089000000, 4.0658900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0804465000, 0.0881322000, 0.1100650000, 0.1716500000, 0.3392240000, 0.8458570000, 2.4041800000", \
                        "0.0805411000, 0.0881411000, 0.1101150000, 0.1716470000, 0.3392270000, 0.8458360000, 2.4041800000", \
                        "0.0805254000, 0.0881913000, 0.1101050000, 0.1716100000, 0.3392200000, 0.8458340000, 2.4041700000", \
                        "0.0805317000, 0.0882161000, 0.1101310000, 0.1714440000, 0.3394140000, 0.8452250000, 2.4042700000", \
                        "0.0805765000, 0.0883171000, 0.1102750000, 0.1716640000, 0.3394500000, 0.8414840000, 2.4042300000", \
                        "0.1085920000, 0.1156870000, 0.1359630000, 0.1923770000, 0.3431990000, 0.8327090000, 2.4042600000", \
                        "0.1937130000, 0.2049650000, 0.2235740000, 0.2697770000, 0.3717030000, 0.8339690000, 2.4051000000");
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
                    values("0.0209367440, 0.0197700688, 0.0160891984, 0.0046968400, -0.0296698480, -0.1329270960, -0.4426605360", \
                        "0.0209336400, 0.0197720848, 0.0160894544, 0.0046966160, -0.0296804720, -0.1329377200, -0.4426713200", \
                        "0.0209352320, 0.0197765568, 0.0160896064, 0.0046978880, -0.0296862400, -0.1329462080, -0.4426820480", \
                        "0.0208807520, 0.0197126368, 0.0160258464, 0.0046296480, -0.0297535200, -0.1330090080, -0.4427424480", \
                        "0.0207966480, 0.0196272528, 0.0159358224, 0.0045314640, -0.0298518640, -0.1331087920, -0.4428428720", \
                        "0.0206930720, 0.0195179168, 0.0158213664, 0.0044050080, -0.0299952800, -0.1332594080, -0.4429965280", \
                        "0.0205579520, 0.0193823168, 0.0156814464, 0.0042582080, -0.0301632000, -0.1334471680, -0.4431922880");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0199738640, 0.0213412688, 0.0253005584, 0.0369296400, 0.0713669520, 0.1745905040, 0.4837629840", \
                        "0.0199733200, 0.0213389648, 0.0252971344, 0.0369234960, 0.0713545680, 0.1745786000, 0.4837510800", \
                        "0.0199819520, 0.0213407168, 0.0252940864, 0.0369252480, 0.0713537600, 0.1745793920, 0.4837550720", \
                        "0.0200071520, 0.0213577568, 0.0253061664, 0.0369384480, 0.0713730400, 0.1746041120, 0.4837781920", \
                        "0.0201022480, 0.0214442128, 0.0253820624, 0.0369863440, 0.0714716560, 0.1747182480, 0.4839019280", \
                        "0.0202033120, 0.0215436768, 0.0254882464, 0.0370402080, 0.0715840800, 0.1749009120, 0.4841373920", \
                        "0.0203393920, 0.0216775168, 0.0256107264, 0.0371646080, 0.0717137600, 0.1751214720, 0.4845819520");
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
                    values("0.0284849960, 0.0298375208, 0.0338014104, 0.0454464920, 0.0799005640, 0.1831735560, 0.4923744360", \
                        "0.0283946440, 0.0297468488, 0.0337104984, 0.0453534200, 0.0798221320, 0.1830944440, 0.4922941240", \
                        "0.0282604320, 0.0296121568, 0.0335727664, 0.0452162080, 0.0796917200, 0.1829633120, 0.4921685920", \
                        "0.0281368440, 0.0294848088, 0.0334420584, 0.0450810600, 0.0795666920, 0.1828444040, 0.4920472840", \
                        "0.0280028400, 0.0293432448, 0.0332892544, 0.0448994160, 0.0794156080, 0.1827105200, 0.4919206000", \
                        "0.0278137040, 0.0291373488, 0.0330619184, 0.0446430800, 0.0792225120, 0.1825637040, 0.4918153840", \
                        "0.0284648240, 0.0297820288, 0.0336783984, 0.0452574000, 0.0798706720, 0.1832981440, 0.4927154240");
                }
            }
            max_capacitance : 0.0575615296;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.5805670000, 0.5938110000, 0.6256310000, 0.7063290000, 0.9379890000, 1.6311400000, 3.7088800000", \
                        "0.5880440000, 0.6013080000, 0.6331670000, 0.7138690000, 0.9454480000, 1.6386100000, 3.7163500000", \
                        "0.6094620000, 0.6227450000, 0.6546330000, 0.7353580000, 0.9669090000, 1.6599800000, 3.7377000000", \
                        "0.6698250000, 0.6831330000, 0.7149370000, 0.7955850000, 1.0271500000, 1.7203000000, 3.7980600000", \
                        "0.8075470000, 0.8208060000, 0.8525600000, 0.9331920000, 1.1647900000, 1.8580000000, 3.9357900000", \
                        "1.0456900000, 1.0589400000, 1.0907700000, 1.1713000000, 1.4029000000, 2.0959800000, 4.1737700000", \
                        "1.4152700000, 1.4285500000, 1.4603700000, 1.5411500000, 1.7726900000, 2.4658300000, 4.5435900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.7116000000, 0.7315390000, 0.7878130000, 0.9517560000, 1.4382500000, 2.8940000000, 7.2583200000", \
                        "0.7190680000, 0.7389840000, 0.7953050000, 0.9591580000, 1.4456400000, 2.9014400000, 7.2657500000", \
                        "0.7407140000, 0.7606260000, 0.8168740000, 0.9808400000, 1.4672900000, 2.9231900000, 7.2874200000", \
                        "0.8022310000, 0.8221160000, 0.8783980000, 1.0423600000, 1.5288100000, 2.9846400000, 7.3489500000", \
                        "0.9382880000, 0.9582260000, 1.0144900000, 1.1784300000, 1.6648300000, 3.1206900000, 7.4849000000", \
                        "1.1674400000, 1.1873800000, 1.2437300000, 1.4076000000, 1.8940600000, 3.3498600000, 7.7141800000", \
                        "1.5039400000, 1.5238400000, 1.5801800000, 1.7440800000, 2.2305600000, 3.6863300000, 8.0506200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0305561000, 0.0419921000, 0.0747542000, 0.1734510000, 0.4817570000, 1.4147900000, 4.2123700000", \
                        "0.0306118000, 0.0419730000, 0.0746921000, 0.1734530000, 0.4817500000, 1.4152000000, 4.2124300000", \
                        "0.0306201000, 0.0420424000, 0.0747061000, 0.1734230000, 0.4817460000, 1.4152000000, 4.2123700000", \
                        "0.0305606000, 0.0420434000, 0.0746336000, 0.1734080000, 0.4817660000, 1.4149000000, 4.2123600000", \
                        "0.0306021000, 0.0421321000, 0.0746531000, 0.1734520000, 0.4817520000, 1.4148300000, 4.2124000000", \
                        "0.0305507000, 0.0420281000, 0.0747102000, 0.1734360000, 0.4817400000, 1.4152000000, 4.2123000000", \
                        "0.0305615000, 0.0420252000, 0.0746985000, 0.1734860000, 0.4817490000, 1.4148600000, 4.2122000000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0456775000, 0.0695868000, 0.1443720000, 0.3732600000, 1.0613100000, 3.1241800000, 9.3093400000", \
                        "0.0456495000, 0.0695671000, 0.1443640000, 0.3732570000, 1.0611200000, 3.1241900000, 9.3093400000", \
                        "0.0456949000, 0.0695923000, 0.1443690000, 0.3732610000, 1.0612300000, 3.1245400000, 9.3093400000", \
                        "0.0456737000, 0.0695413000, 0.1443760000, 0.3732640000, 1.0614400000, 3.1241900000, 9.3093400000", \
                        "0.0456532000, 0.0694633000, 0.1443090000, 0.3732640000, 1.0611700000, 3.1245400000, 9.3093400000", \
                        "0.0456793000, 0.0695978000, 0.1444080000, 0.3732360000, 1.0610800000, 3.1242700000, 9.3093400000", \
                        "0.0458529000, 0.0695094000, 0.1443840000, 0.3732550000, 1.0613400000, 3.1243900000, 9.3093200000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.4041100000, 0.4242850000, 0.4810630000, 0.6457490000, 1.1317600000, 2.5858700000, 6.9451100000", \
                        "0.4112860000, 0.4315090000, 0.4882310000, 0.6529790000, 1.1389500000, 2.5930600000, 6.9523000000", \
                        "0.4348460000, 0.4551140000, 0.5118790000, 0.6765090000, 1.1626100000, 2.6166300000, 6.9759100000", \
                        "0.5067850000, 0.5270400000, 0.5837780000, 0.7483620000, 1.2345200000, 2.6886100000, 7.0478800000", \
                        "0.7154910000, 0.7357400000, 0.7925020000, 0.9571380000, 1.4431400000, 2.8973900000, 7.2565800000", \
                        "1.2375200000, 1.2580100000, 1.3149800000, 1.4801200000, 1.9663800000, 3.4207700000, 7.7801400000", \
                        "2.2713100000, 2.2949800000, 2.3538800000, 2.5192000000, 3.0058000000, 4.4606600000, 8.8200000000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0469455000, 0.0709051000, 0.1457530000, 0.3739560000, 1.0608300000, 3.1211500000, 9.2992000000", \
                        "0.0470787000, 0.0709819000, 0.1457530000, 0.3739260000, 1.0608200000, 3.1211500000, 9.2992000000", \
                        "0.0468915000, 0.0709855000, 0.1457540000, 0.3739210000, 1.0608200000, 3.1211500000, 9.2992000000", \
                        "0.0471258000, 0.0709774000, 0.1457280000, 0.3739260000, 1.0607000000, 3.1210000000, 9.2992200000", \
                        "0.0469340000, 0.0709859000, 0.1457750000, 0.3739130000, 1.0607600000, 3.1211500000, 9.2992200000", \
                        "0.0495435000, 0.0726667000, 0.1466660000, 0.3745080000, 1.0604800000, 3.1211300000, 9.2992200000", \
                        "0.0610055000, 0.0818808000, 0.1509290000, 0.3761340000, 1.0614600000, 3.1212600000, 9.2992200000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0028894656;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0028434312;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0031412440, 0.0031299560, 0.0031266880, 0.0031259960, 0.0031302800, 0.0031406960, 0.0031558560");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0031027280, -0.0031004240, -0.0030978600, -0.0030951440, -0.0030940640, -0.0030918920, -0.0030896320");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029355000;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.3626910000, 0.3781450000, 1.1787100000", \
                        "-0.9800400000, -0.4610770000, 0.0912035000", \
                        "-1.2593300000, -0.7979360000, -0.3193800000");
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
                        "1.0427100000, 1.7496800000, 2.2875700000", \
                        "1.3132700000, 1.9865500000, 2.5085000000");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4683270000, 4.1666666667, 8.3333333333");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        }
}
