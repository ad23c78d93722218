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
            value : 0.0250456000;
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
            capacitance : 0.0018161031;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018159312;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0165663200, 0.0164870400, 0.0163411200, 0.0161489280, 0.0159734080, 0.0160491840, 0.0168991200");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0126993200, 0.0126503840, 0.0125308480, 0.0122756880, 0.0120548720, 0.0121466480, 0.0131249680");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018162750;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.5563700000, 4.1666666667, 8.3333333333");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.2777600000, 4.1666666667, 8.3333333333");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0015322469;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015253563;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0079719488, 0.0079414604, 0.0078984240, 0.0078557744, 0.0078284512, 0.0078281400, 0.0079545760");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0051863140, 0.0051669104, 0.0051456632, 0.0051064704, 0.0050422276, 0.0050079764, 0.0051288880");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015391375;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.3315100000, 1.2539000000, 1.9246400000", \
                        "-0.2490290000, 0.6768800000, 1.3404200000", \
                        "-0.4564630000, 0.4565100000, 1.1091900000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.1523980000, 0.6628500000, 0.8783770000", \
                        "-0.1356760000, 0.2880290000, 0.4619110000", \
                        "-0.1961090000, 0.2091400000, 0.3685360000");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.0983862000, -0.9122100000, -1.4480600000", \
                        "0.3905420000, -0.4630130000, -1.0446100000", \
                        "0.5686320000, -0.2754100000, -0.8620700000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.0719463000, -0.5137170000, -0.6692080000", \
                        "0.1612690000, -0.2284850000, -0.3759260000", \
                        "0.2105650000, -0.1729780000, -0.3156720000");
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
                    values("0.0186886800, 0.0175110096, 0.0138877584, 0.0027789520, -0.0308846320, -0.1315671600, -0.4317462000", \
                        "0.0186883360, 0.0175058656, 0.0138843744, 0.0027726880, -0.0309001760, -0.1315801440, -0.4317604640", \
                        "0.0186958720, 0.0175106816, 0.0138808704, 0.0027723840, -0.0309030400, -0.1315858880, -0.4317634880", \
                        "0.0187212720, 0.0175244016, 0.0138923504, 0.0027822640, -0.0308936400, -0.1315721680, -0.4317507280", \
                        "0.0188176080, 0.0176108176, 0.0139752464, 0.0028629200, -0.0308120240, -0.1314934320, -0.4316745520", \
                        "0.0189197520, 0.0177107216, 0.0140709904, 0.0029559440, -0.0307322800, -0.1314013680, -0.4315823280", \
                        "0.0190540720, 0.0178444016, 0.0142032304, 0.0030829040, -0.0305902800, -0.1312697680, -0.4314556880");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0221595600, 0.0234727696, 0.0273650384, 0.0388474320, 0.0727953680, 0.1741493200, 0.4764754000", \
                        "0.0221587360, 0.0234740256, 0.0273635744, 0.0388454880, 0.0727937440, 0.1741358560, 0.4764635360", \
                        "0.0221609920, 0.0234767616, 0.0273635904, 0.0388477440, 0.0727867200, 0.1741273920, 0.4764534720", \
                        "0.0221039920, 0.0234130416, 0.0272976304, 0.0387774640, 0.0727095600, 0.1740609520, 0.4763918320", \
                        "0.0220208080, 0.0233312976, 0.0272037264, 0.0386734800, 0.0726127760, 0.1739569680, 0.4762862480", \
                        "0.0219151120, 0.0232164816, 0.0270909904, 0.0385428240, 0.0724688400, 0.1738059920, 0.4761304720", \
                        "0.0217795120, 0.0230778416, 0.0269421104, 0.0383835440, 0.0723162800, 0.1736388720, 0.4759393520");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0271904520, 0.0259797016, 0.0223337304, 0.0112531240, -0.0223349400, -0.1228623080, -0.4229483080", \
                        "0.0270994680, 0.0258895976, 0.0222437064, 0.0111645800, -0.0224110040, -0.1229391720, -0.4230264120", \
                        "0.0269652480, 0.0257540976, 0.0221063664, 0.0110298400, -0.0225375840, -0.1230691920, -0.4231588720", \
                        "0.0268395840, 0.0256232736, 0.0219660624, 0.0108838560, -0.0226610880, -0.1231910960, -0.4232836560", \
                        "0.0266978920, 0.0254665016, 0.0217872504, 0.0106940440, -0.0228011400, -0.1232847080, -0.4233653880", \
                        "0.0265068480, 0.0252507376, 0.0215273664, 0.0104000000, -0.0230699440, -0.1234733120, -0.4235053920", \
                        "0.0271419720, 0.0258507416, 0.0220548904, 0.0108227640, -0.0227309800, -0.1231125080, -0.4230739080");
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
                        "0.6737480000, 0.6846440000, 0.7118960000, 0.7746080000, 0.9209240000, 1.3133200000, 2.4717800000", \
                        "0.7352600000, 0.7461450000, 0.7734180000, 0.8361250000, 0.9825020000, 1.3748800000, 2.5333400000", \
                        "0.8713480000, 0.8822710000, 0.9095140000, 0.9722070000, 1.1184700000, 1.5108500000, 2.6693000000", \
                        "1.1005000000, 1.1114000000, 1.1386800000, 1.2013900000, 1.3477400000, 1.7401300000, 2.8985900000", \
                        "1.4369500000, 1.4478700000, 1.4751600000, 1.5378800000, 1.6842900000, 2.0767000000, 3.2351500000");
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
                    values("0.0756149000, 0.0826099000, 0.1022030000, 0.1583920000, 0.3224280000, 0.8350870000, 2.4067800000", \
                        "0.0755864000, 0.0826232000, 0.1022080000, 0.1584370000, 0.3224140000, 0.8350870000, 2.4069100000", \
                        "0.0755982000, 0.0826185000, 0.1022090000, 0.1583940000, 0.3224250000, 0.8350930000, 2.4069200000", \
                        "0.0755886000, 0.0826246000, 0.1022100000, 0.1584020000, 0.3223870000, 0.8350840000, 2.4068100000", \
                        "0.0756045000, 0.0825785000, 0.1022400000, 0.1583980000, 0.3223970000, 0.8350930000, 2.4069100000", \
                        "0.0756469000, 0.0826460000, 0.1022480000, 0.1583970000, 0.3223070000, 0.8350620000, 2.4068500000", \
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
                        "0.6451600000, 0.6565450000, 0.6854940000, 0.7535990000, 0.9075390000, 1.3018100000, 2.4591800000", \
                        "1.1595700000, 1.1735500000, 1.2080300000, 1.2847500000, 1.4443400000, 1.8355800000, 2.9931400000", \
                        "2.1691300000, 2.1910400000, 2.2444300000, 2.3490500000, 2.5208100000, 2.9089000000, 4.0658900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0804465000, 0.0881322000, 0.1100660000, 0.1716510000, 0.3392240000, 0.8458570000, 2.4041800000", \
                        "0.0805411000, 0.0881412000, 0.1101150000, 0.1716460000, 0.3392270000, 0.8458360000, 2.4041800000", \
                        "0.0805254000, 0.0881913000, 0.1101050000, 0.1716100000, 0.3392200000, 0.8458340000, 2.4041700000", \
                        "0.0805317000, 0.0882161000, 0.1101310000, 0.1714450000, 0.3394140000, 0.8452250000, 2.4042700000", \
                        "0.0805755000, 0.0883168000, 0.1102750000, 0.1716650000, 0.3394500000, 0.8414840000, 2.4042300000", \
                        "0.1085920000, 0.1156870000, 0.1359630000, 0.1923770000, 0.3431990000, 0.8327090000, 2.4042600000", \
                        "0.1937130000, 0.2049650000, 0.2235740000, 0.2697770000, 0.3717030000, 0.8339690000, 2.4051300000");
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
                    values("0.0209365200, 0.0197698448, 0.0160889744, 0.0046966160, -0.0296700720, -0.1329273200, -0.4426607600", \
                        "0.0209334560, 0.0197719008, 0.0160892704, 0.0046964320, -0.0296806560, -0.1329379040, -0.4426715040", \
                        "0.0209353920, 0.0197767168, 0.0160897664, 0.0046980480, -0.0296860800, -0.1329460480, -0.4426818880", \
                        "0.0208809520, 0.0197128368, 0.0160260464, 0.0046298480, -0.0297533200, -0.1330088080, -0.4427422480", \
                        "0.0207963280, 0.0196269328, 0.0159355024, 0.0045311440, -0.0298521840, -0.1331091120, -0.4428431920", \
                        "0.0206935120, 0.0195183568, 0.0158218064, 0.0044054480, -0.0299948400, -0.1332589680, -0.4429960880", \
                        "0.0205579120, 0.0193822768, 0.0156814064, 0.0042581680, -0.0301632400, -0.1334472080, -0.4431923280");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0199736400, 0.0213410448, 0.0253003344, 0.0369294160, 0.0713668880, 0.1745902800, 0.4837627600", \
                        "0.0199731360, 0.0213387808, 0.0252971104, 0.0369234720, 0.0713543840, 0.1745784160, 0.4837508960", \
                        "0.0199821120, 0.0213410368, 0.0252944064, 0.0369254080, 0.0713539200, 0.1745795520, 0.4837552320", \
                        "0.0200073520, 0.0213579568, 0.0253063664, 0.0369386480, 0.0713734000, 0.1746043120, 0.4837783920", \
                        "0.0201019280, 0.0214438928, 0.0253817424, 0.0369860240, 0.0714714960, 0.1747179280, 0.4839016080", \
                        "0.0202039120, 0.0215439568, 0.0254886864, 0.0370408080, 0.0715845200, 0.1749013520, 0.4841378320", \
                        "0.0203393520, 0.0216776368, 0.0256106864, 0.0371647280, 0.0717138800, 0.1751214320, 0.4845819120");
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
                    values("0.0284858120, 0.0298382968, 0.0338022264, 0.0454473080, 0.0799013800, 0.1831743720, 0.4923752520", \
                        "0.0283951080, 0.0297473128, 0.0337109624, 0.0453538840, 0.0798225960, 0.1830949080, 0.4922945880", \
                        "0.0282606080, 0.0296123328, 0.0335729424, 0.0452163840, 0.0796918960, 0.1829634880, 0.4921687680", \
                        "0.0281370240, 0.0294849888, 0.0334422384, 0.0450812400, 0.0795668720, 0.1828445840, 0.4920474640", \
                        "0.0280024120, 0.0293428168, 0.0332887864, 0.0448989880, 0.0794151800, 0.1827100920, 0.4919201720", \
                        "0.0278136880, 0.0291373328, 0.0330619024, 0.0446430640, 0.0792224560, 0.1825636880, 0.4918153680", \
                        "0.0284644120, 0.0297815768, 0.0336779864, 0.0452569880, 0.0798702600, 0.1832977320, 0.4927150120");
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
                    values("0.7116010000, 0.7315390000, 0.7878130000, 0.9517560000, 1.4382500000, 2.8940000000, 7.2583200000", \
                        "0.7190670000, 0.7389840000, 0.7953050000, 0.9591580000, 1.4456400000, 2.9014400000, 7.2657500000", \
                        "0.7407140000, 0.7606260000, 0.8168750000, 0.9808400000, 1.4672900000, 2.9231900000, 7.2874200000", \
                        "0.8022310000, 0.8221160000, 0.8783980000, 1.0423600000, 1.5288100000, 2.9846400000, 7.3489500000", \
                        "0.9382880000, 0.9582260000, 1.0144900000, 1.1784300000, 1.6648300000, 3.1206900000, 7.4849000000", \
                        "1.1674500000, 1.1873600000, 1.2437300000, 1.4076000000, 1.8940600000, 3.3498600000, 7.7141800000", \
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
                    values("0.0456805000, 0.0695874000, 0.1443720000, 0.3732600000, 1.0613100000, 3.1241800000, 9.3093400000", \
                        "0.0456487000, 0.0695678000, 0.1443640000, 0.3732580000, 1.0611100000, 3.1241900000, 9.3093400000", \
                        "0.0456964000, 0.0695928000, 0.1443680000, 0.3732600000, 1.0612200000, 3.1245400000, 9.3093400000", \
                        "0.0456732000, 0.0695477000, 0.1443760000, 0.3732640000, 1.0614400000, 3.1241900000, 9.3093400000", \
                        "0.0456527000, 0.0694605000, 0.1443090000, 0.3732640000, 1.0611700000, 3.1245400000, 9.3093400000", \
                        "0.0456769000, 0.0694756000, 0.1444080000, 0.3732360000, 1.0610800000, 3.1242700000, 9.3093400000", \
                        "0.0458528000, 0.0695094000, 0.1443840000, 0.3732550000, 1.0613400000, 3.1244000000, 9.3093200000");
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
                        "0.7155070000, 0.7357400000, 0.7925010000, 0.9571380000, 1.4431400000, 2.8973900000, 7.2565800000", \
                        "1.2375100000, 1.2580100000, 1.3149800000, 1.4801200000, 1.9663500000, 3.4207700000, 7.7801400000", \
                        "2.2713100000, 2.2949800000, 2.3538800000, 2.5192000000, 3.0058000000, 4.4606600000, 8.8200000000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0469455000, 0.0709047000, 0.1457530000, 0.3739560000, 1.0608300000, 3.1211500000, 9.2992000000", \
                        "0.0470787000, 0.0709816000, 0.1457530000, 0.3739260000, 1.0608200000, 3.1211500000, 9.2992000000", \
                        "0.0468915000, 0.0709855000, 0.1457540000, 0.3739210000, 1.0608200000, 3.1211500000, 9.2992000000", \
                        "0.0471260000, 0.0709773000, 0.1457280000, 0.3739260000, 1.0607000000, 3.1210000000, 9.2992200000", \
                        "0.0468813000, 0.0709853000, 0.1457750000, 0.3739130000, 1.0607600000, 3.1211500000, 9.2992200000", \
                        "0.0495435000, 0.0726667000, 0.1466660000, 0.3745080000, 1.0604800000, 3.1211300000, 9.2992200000", \
                        "0.0610055000, 0.0818808000, 0.1509290000, 0.3761340000, 1.0614600000, 3.1212600000, 9.2992200000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0028893844;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0028432687;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0031404280, 0.0031294920, 0.0031265120, 0.0031258160, 0.0031307080, 0.0031407120, 0.0031562680");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0030998760, -0.0031010000, -0.0030976760, -0.0030961240, -0.0030942040, -0.0030919440, -0.0030896320");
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
                    values("-0.3629180000, 0.3780260000, 1.1772200000", \
                        "-0.9812640000, -0.4614640000, 0.0892002000", \
                        "-1.2604000000, -0.8003750000, -0.3199980000");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4759160000, 1.2265400000, 1.7974900000", \
                        "1.0424300000, 1.7486300000, 2.2854800000", \
                        "1.3122000000, 1.9850700000, 2.5067500000");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4680830000, 4.1666666667, 8.3333333333");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        }
}
