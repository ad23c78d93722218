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
            value : 0.0297081600;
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
            value : 0.0305979200;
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
        cell_leakage_power : 0.0299248533;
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
            capacitance : 0.0018158969;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018156875;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0165672800, 0.0164870400, 0.0163400800, 0.0161493680, 0.0159737840, 0.0160495200, 0.0168991200");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0126997520, 0.0126505840, 0.0125311120, 0.0122751360, 0.0120540400, 0.0121459520, 0.0131245680");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018161062;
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
            capacitance : 0.0015321312;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015252750;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0079716232, 0.0079410912, 0.0078982348, 0.0078558892, 0.0078285848, 0.0078283800, 0.0079545960");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0051865096, 0.0051669796, 0.0051455872, 0.0051064516, 0.0050421048, 0.0050078872, 0.0051286520");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015389875;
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
                    values("0.1525620000, 0.6636790000, 0.8799470000", \
                        "-0.1348070000, 0.2894120000, 0.4619120000", \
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
                    values("0.0187349680, 0.0175563376, 0.0139374064, 0.0028316400, -0.0308311440, -0.1314944720, -0.4317047120", \
                        "0.0187366160, 0.0175544656, 0.0139347344, 0.0028315280, -0.0308336560, -0.1315057840, -0.4316979440", \
                        "0.0187512880, 0.0175649776, 0.0139409264, 0.0028286000, -0.0308314640, -0.1314935120, -0.4316981520", \
                        "0.0187826240, 0.0175835136, 0.0139549824, 0.0028488960, -0.0308118080, -0.1314732160, -0.4316775360", \
                        "0.0188797200, 0.0176700496, 0.0140368784, 0.0029314320, -0.0307265520, -0.1313751600, -0.4315857200", \
                        "0.0189820480, 0.0177712576, 0.0141340864, 0.0030190400, -0.0306426240, -0.1312726720, -0.4314766720", \
                        "0.0191139920, 0.0179057616, 0.0142615504, 0.0031463440, -0.0305073200, -0.1311380080, -0.4313322480");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0221608880, 0.0234750576, 0.0273650864, 0.0388559600, 0.0727981360, 0.1741376880, 0.4764349680", \
                        "0.0221617360, 0.0234779856, 0.0273713744, 0.0388537680, 0.0727874640, 0.1741340560, 0.4764361360", \
                        "0.0221676080, 0.0234748976, 0.0273671664, 0.0388473200, 0.0727739760, 0.1741271280, 0.4764356080", \
                        "0.0221064640, 0.0234142336, 0.0273010624, 0.0387828160, 0.0727125120, 0.1740647040, 0.4763763840", \
                        "0.0220301200, 0.0233361296, 0.0272111184, 0.0386848720, 0.0726273680, 0.1739626000, 0.4762774800", \
                        "0.0219238080, 0.0232200576, 0.0270971264, 0.0385612800, 0.0724727360, 0.1738194880, 0.4761311680", \
                        "0.0217872720, 0.0230849616, 0.0269485904, 0.0383876240, 0.0723110800, 0.1736440720, 0.4759445520");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0272045880, 0.0259959576, 0.0223549464, 0.0112790200, -0.0222885240, -0.1227965720, -0.4228787720", \
                        "0.0271125040, 0.0259052336, 0.0222619424, 0.0111870160, -0.0223704880, -0.1228890960, -0.4229700160", \
                        "0.0269805360, 0.0257682256, 0.0221259344, 0.0110539680, -0.0225008960, -0.1230236240, -0.4231079440", \
                        "0.0268598960, 0.0256387056, 0.0219853744, 0.0109101680, -0.0226269760, -0.1231474240, -0.4232407440", \
                        "0.0267148720, 0.0254833616, 0.0218049904, 0.0107147040, -0.0227698800, -0.1232478080, -0.4233281680", \
                        "0.0265261960, 0.0252702856, 0.0215453544, 0.0104176280, -0.0230443160, -0.1234373640, -0.4234697640", \
                        "0.0271522600, 0.0258573096, 0.0220598984, 0.0108240120, -0.0227282120, -0.1231125400, -0.4230860200");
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
                    values("0.6445920000, 0.6554560000, 0.6827550000, 0.7454650000, 0.8917620000, 1.2840300000, 2.4424400000", \
                        "0.6520170000, 0.6629020000, 0.6902110000, 0.7529460000, 0.8992430000, 1.2914600000, 2.4499200000", \
                        "0.6736930000, 0.6845830000, 0.7118710000, 0.7744610000, 0.9208870000, 1.3132000000, 2.4715400000", \
                        "0.7352340000, 0.7460590000, 0.7733700000, 0.8361320000, 0.9823910000, 1.3747400000, 2.5330800000", \
                        "0.8713540000, 0.8822330000, 0.9095140000, 0.9721970000, 1.1185500000, 1.5108900000, 2.6692400000", \
                        "1.1003800000, 1.1114000000, 1.1385600000, 1.2013900000, 1.3477600000, 1.7401000000, 2.8984500000", \
                        "1.4369700000, 1.4479100000, 1.4751800000, 1.5379200000, 1.6842900000, 2.0767400000, 3.2351400000");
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
                    values("0.0755622000, 0.0825718000, 0.1021910000, 0.1583730000, 0.3224380000, 0.8350600000, 2.4069200000", \
                        "0.0755547000, 0.0825245000, 0.1021930000, 0.1583900000, 0.3224100000, 0.8350900000, 2.4067800000", \
                        "0.0755665000, 0.0826089000, 0.1022040000, 0.1584040000, 0.3224370000, 0.8350650000, 2.4067700000", \
                        "0.0755574000, 0.0826127000, 0.1022010000, 0.1583690000, 0.3224040000, 0.8350970000, 2.4069600000", \
                        "0.0755522000, 0.0825922000, 0.1022100000, 0.1583950000, 0.3223960000, 0.8350890000, 2.4068900000", \
                        "0.0756461000, 0.0826336000, 0.1022490000, 0.1583970000, 0.3223060000, 0.8350630000, 2.4068600000", \
                        "0.0756958000, 0.0827003000, 0.1022570000, 0.1584040000, 0.3224030000, 0.8350950000, 2.4069900000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0916058000, 0.1069190000, 0.1533620000, 0.2916710000, 0.7166530000, 1.9900400000, 5.7926200000", \
                        "0.0916165000, 0.1069790000, 0.1533610000, 0.2916720000, 0.7164620000, 1.9900800000, 5.7926100000", \
                        "0.0915534000, 0.1069800000, 0.1533370000, 0.2916940000, 0.7163710000, 1.9900900000, 5.7925700000", \
                        "0.0916026000, 0.1070020000, 0.1533420000, 0.2916960000, 0.7164650000, 1.9900900000, 5.7927000000", \
                        "0.0915007000, 0.1069970000, 0.1533610000, 0.2916950000, 0.7166530000, 1.9899900000, 5.7925600000", \
                        "0.0915858000, 0.1070320000, 0.1533990000, 0.2916900000, 0.7162470000, 1.9901300000, 5.7925700000", \
                        "0.0918165000, 0.1072700000, 0.1535510000, 0.2917880000, 0.7165410000, 1.9900400000, 5.7926600000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.3336740000, 0.3451900000, 0.3743160000, 0.4424450000, 0.5962280000, 0.9915330000, 2.1486900000", \
                        "0.3408530000, 0.3523640000, 0.3815670000, 0.4497320000, 0.6035940000, 0.9987870000, 2.1559600000", \
                        "0.3645050000, 0.3759690000, 0.4051300000, 0.4733490000, 0.6271610000, 1.0224200000, 2.1795800000", \
                        "0.4364020000, 0.4478530000, 0.4769490000, 0.5451560000, 0.6990860000, 1.0942500000, 2.2514100000", \
                        "0.6451110000, 0.6564710000, 0.6854290000, 0.7535190000, 0.9073950000, 1.3020700000, 2.4595600000", \
                        "1.1595900000, 1.1735800000, 1.2081000000, 1.2847800000, 1.4443900000, 1.8360300000, 2.9938500000", \
                        "2.1689100000, 2.1908300000, 2.2440300000, 2.3493100000, 2.5208200000, 2.9089100000, 4.0659800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0804673000, 0.0881867000, 0.1100870000, 0.1716710000, 0.3390950000, 0.8462120000, 2.4041800000", \
                        "0.0805100000, 0.0881631000, 0.1100800000, 0.1715020000, 0.3390820000, 0.8461830000, 2.4041500000", \
                        "0.0804877000, 0.0881609000, 0.1101610000, 0.1716260000, 0.3390890000, 0.8462050000, 2.4041800000", \
                        "0.0804876000, 0.0882319000, 0.1101830000, 0.1716170000, 0.3392630000, 0.8458200000, 2.4041300000", \
                        "0.0805523000, 0.0882536000, 0.1102710000, 0.1714600000, 0.3395050000, 0.8422300000, 2.4041600000", \
                        "0.1085860000, 0.1156760000, 0.1359280000, 0.1923220000, 0.3437030000, 0.8331840000, 2.4041700000", \
                        "0.1936380000, 0.2045740000, 0.2241510000, 0.2697950000, 0.3717120000, 0.8339580000, 2.4051800000");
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
                    values("0.0209354480, 0.0197714928, 0.0160915824, 0.0047056240, -0.0296767440, -0.1329349520, -0.4426733520", \
                        "0.0209388560, 0.0197785808, 0.0160977104, 0.0047026320, -0.0296773360, -0.1329405040, -0.4426725040", \
                        "0.0209437680, 0.0197753328, 0.0160930224, 0.0047008240, -0.0296901840, -0.1329455120, -0.4426743120", \
                        "0.0208807040, 0.0197145088, 0.0160273984, 0.0046361600, -0.0297506880, -0.1330074560, -0.4427392960", \
                        "0.0208075600, 0.0196380048, 0.0159441744, 0.0045423760, -0.0298444720, -0.1331063600, -0.4428444400", \
                        "0.0207020480, 0.0195219328, 0.0158273024, 0.0044213440, -0.0299911040, -0.1332480320, -0.4429989120", \
                        "0.0205661520, 0.0193892368, 0.0156878864, 0.0042641680, -0.0301604400, -0.1334464880, -0.4432004080");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0200210480, 0.0213897328, 0.0253495024, 0.0369792240, 0.0714008560, 0.1746314480, 0.4837959280", \
                        "0.0200228560, 0.0213857808, 0.0253468304, 0.0369791120, 0.0714007440, 0.1746214160, 0.4838002960", \
                        "0.0200373680, 0.0213978928, 0.0253536624, 0.0369784240, 0.0714038960, 0.1746336880, 0.4838029680", \
                        "0.0200685440, 0.0214156288, 0.0253683584, 0.0370020800, 0.0714312320, 0.1746624640, 0.4838333440", \
                        "0.0201650000, 0.0215028048, 0.0254438544, 0.0370511760, 0.0715316880, 0.1747811600, 0.4839632400", \
                        "0.0202666880, 0.0216044928, 0.0255461824, 0.0371003840, 0.0716493760, 0.1749612480, 0.4841993280", \
                        "0.0203992720, 0.0217389968, 0.0256685264, 0.0372204880, 0.0717742800, 0.1751826320, 0.4846431120");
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
                    values("0.0285007480, 0.0298530728, 0.0338245224, 0.0454751240, 0.0799527560, 0.1832448280, 0.4924545080", \
                        "0.0284082640, 0.0297618688, 0.0337291984, 0.0453783200, 0.0798620720, 0.1831482240, 0.4923615040", \
                        "0.0282770560, 0.0296265008, 0.0335943904, 0.0452400720, 0.0797282640, 0.1830142160, 0.4922282960", \
                        "0.0281568560, 0.0295010208, 0.0334613904, 0.0451065120, 0.0795967040, 0.1828868160, 0.4921024960", \
                        "0.0280196320, 0.0293610368, 0.0333067264, 0.0449185280, 0.0794474000, 0.1827427920, 0.4919676720", \
                        "0.0278328360, 0.0291571608, 0.0330800104, 0.0446611720, 0.0792420840, 0.1825883560, 0.4918472360", \
                        "0.0284752200, 0.0297888248, 0.0336833544, 0.0452561160, 0.0798676680, 0.1832828200, 0.4926981000");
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
                        "0.5881010000, 0.6014170000, 0.6332470000, 0.7139150000, 0.9454700000, 1.6386000000, 3.7164800000", \
                        "0.6095320000, 0.6228040000, 0.6546240000, 0.7353180000, 0.9668430000, 1.6600400000, 3.7379100000", \
                        "0.6696980000, 0.6830530000, 0.7148540000, 0.7956020000, 1.0271200000, 1.7203200000, 3.7981900000", \
                        "0.8075250000, 0.8208710000, 0.8526440000, 0.9332650000, 1.1647800000, 1.8580500000, 3.9357900000", \
                        "1.0457300000, 1.0588200000, 1.0906900000, 1.1714200000, 1.4028400000, 2.0961000000, 4.1738200000", \
                        "1.4152800000, 1.4285300000, 1.4603600000, 1.5411500000, 1.7726600000, 2.4657800000, 4.5435900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.7115550000, 0.7314220000, 0.7877350000, 0.9517140000, 1.4381800000, 2.8939700000, 7.2583000000", \
                        "0.7189730000, 0.7388290000, 0.7951910000, 0.9591790000, 1.4456400000, 2.9013700000, 7.2657600000", \
                        "0.7406530000, 0.7605480000, 0.8168510000, 0.9807070000, 1.4673000000, 2.9230800000, 7.2873700000", \
                        "0.8022110000, 0.8220160000, 0.8783510000, 1.0423800000, 1.5287700000, 2.9847100000, 7.3488400000", \
                        "0.9383060000, 0.9581930000, 1.0145000000, 1.1784200000, 1.6649100000, 3.1207000000, 7.4850100000", \
                        "1.1673400000, 1.1873700000, 1.2435300000, 1.4076000000, 1.8940800000, 3.3498500000, 7.7141300000", \
                        "1.5039400000, 1.5238700000, 1.5801700000, 1.7441700000, 2.2305600000, 3.6864600000, 8.0506600000");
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
                    values("0.0456678000, 0.0695259000, 0.1443750000, 0.3732550000, 1.0613400000, 3.1242900000, 9.3093400000", \
                        "0.0458338000, 0.0695278000, 0.1443740000, 0.3732600000, 1.0611200000, 3.1242000000, 9.3093400000", \
                        "0.0458107000, 0.0695534000, 0.1443580000, 0.3732570000, 1.0613400000, 3.1242500000, 9.3093400000", \
                        "0.0457256000, 0.0695713000, 0.1443740000, 0.3732560000, 1.0611600000, 3.1245400000, 9.3093400000", \
                        "0.0458232000, 0.0694650000, 0.1443640000, 0.3732640000, 1.0611900000, 3.1241900000, 9.3093400000", \
                        "0.0457186000, 0.0694950000, 0.1443150000, 0.3732360000, 1.0610800000, 3.1242700000, 9.3093400000", \
                        "0.0458566000, 0.0695047000, 0.1444070000, 0.3731350000, 1.0611200000, 3.1245100000, 9.3093100000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.4040060000, 0.4242310000, 0.4810100000, 0.6456910000, 1.1316700000, 2.5857300000, 6.9450000000", \
                        "0.4111580000, 0.4314170000, 0.4881570000, 0.6528440000, 1.1388500000, 2.5930500000, 6.9522900000", \
                        "0.4348250000, 0.4550070000, 0.5118340000, 0.6764010000, 1.1624500000, 2.6166700000, 6.9758300000", \
                        "0.5067700000, 0.5269460000, 0.5836970000, 0.7484320000, 1.2343300000, 2.6886600000, 7.0477900000", \
                        "0.7154850000, 0.7356650000, 0.7924570000, 0.9571270000, 1.4431000000, 2.8973900000, 7.2565400000", \
                        "1.2375400000, 1.2580700000, 1.3150400000, 1.4801300000, 1.9664000000, 3.4206200000, 7.7801300000", \
                        "2.2710800000, 2.2946800000, 2.3534700000, 2.5186300000, 3.0046900000, 4.4587200000, 8.8169400000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0470867000, 0.0709847000, 0.1457540000, 0.3739180000, 1.0607200000, 3.1209600000, 9.2992000000", \
                        "0.0469524000, 0.0709872000, 0.1457550000, 0.3739210000, 1.0606900000, 3.1211500000, 9.2992100000", \
                        "0.0469739000, 0.0709170000, 0.1457570000, 0.3739150000, 1.0606500000, 3.1211500000, 9.2992000000", \
                        "0.0470228000, 0.0709234000, 0.1457280000, 0.3739230000, 1.0608300000, 3.1211500000, 9.2992000000", \
                        "0.0470748000, 0.0709191000, 0.1457770000, 0.3739190000, 1.0607700000, 3.1211500000, 9.2992100000", \
                        "0.0495278000, 0.0726951000, 0.1466590000, 0.3745270000, 1.0604800000, 3.1211000000, 9.2991700000", \
                        "0.0611665000, 0.0818157000, 0.1509570000, 0.3760510000, 1.0614100000, 3.1212600000, 9.2992300000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0028894062;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0028431625;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0031399720, 0.0031293760, 0.0031261840, 0.0031255840, 0.0031304080, 0.0031412440, 0.0031563800");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0031001080, -0.0031008640, -0.0030977280, -0.0030959320, -0.0030944280, -0.0030920960, -0.0030896320");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029356500;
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
