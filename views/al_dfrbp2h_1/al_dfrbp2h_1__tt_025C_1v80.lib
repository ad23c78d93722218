/* al_dfrbp2h_1 at tt_025C_1v80: characterised by alder.liberty from the parasitic netlist with ngspice
   (.lib tt, 1.8 V, 25.0 C) on the grids of the kit's sky130_fd_sc_hd__dfrbp_1.
   Delay 50%-50%, transition 20%-80% (input ramp 0-100% = slew/0.6); internal energy of an arc =
   E(VPWR) - the input pin's own energy - C*VDD^2/2.  Constraints by bisection, clock->output pushed
   out by 10%; removal: the output stays within 10% of VDD of its forced value. */
library ("al_dfrbp2h_1__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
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
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("al_dfrbp2h_1") {
        leakage_power () {
            value : 0.0163621980;
            when : "!RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0140773500;
            when : "!RESET_B&!CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0121337100;
            when : "!RESET_B&CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0121839300;
            when : "!RESET_B&CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0203986800;
            when : "RESET_B&!CLK&!D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0165478140;
            when : "RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0179956800;
            when : "RESET_B&!CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0142601220;
            when : "RESET_B&!CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0180507600;
            when : "RESET_B&CLK&!D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0123669720;
            when : "RESET_B&CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0180439200;
            when : "RESET_B&CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0124171560;
            when : "RESET_B&CLK&D&!Q&Q_N";
        }
        area : 2.5024000000;
        cell_leakage_power : 0.0154031910;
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
            capacitance : 0.0018595694;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018594667;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0209698200, 0.0208359900, 0.0206513100, 0.0204579000, 0.0203148900, 0.0204189300, 0.0211280400");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0158349690, 0.0157697550, 0.0156405420, 0.0154028070, 0.0151877160, 0.0152160930, 0.0158901390");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018596722;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3330730000, 0.8333333333, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1631510000, 0.8333333333, 2.5000000000");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0015810583;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015761278;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0101287440, 0.0100826190, 0.0100214730, 0.0099604260, 0.0099113895, 0.0098858880, 0.0099997290");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0064224900, 0.0063930555, 0.0063603810, 0.0063107010, 0.0062505090, 0.0062179650, 0.0063311760");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015859889;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1890970000, 0.3656660000, 0.6654030000", \
                        "0.0572223000, 0.2346990000, 0.5344050000", \
                        "-0.0275265000, 0.1557430000, 0.4522090000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0970076000, 0.1997540000, 0.2688310000", \
                        "0.0136086000, 0.1028630000, 0.1595680000", \
                        "0.0178694000, 0.0974137000, 0.1437380000");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0681536000, -0.2377320000, -0.4917630000", \
                        "0.0446328000, -0.1300470000, -0.3893010000", \
                        "0.1155130000, -0.0613185000, -0.3212890000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0403765000, -0.1325200000, -0.1782750000", \
                        "0.0073138800, -0.0718195000, -0.1091290000", \
                        "-0.0026872100, -0.0756618000, -0.1102290000");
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
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0236982510, 0.0224463402, 0.0191172384, 0.0101910798, -0.0137060370, -0.0768662550, -0.2428398090", \
                        "0.0236912850, 0.0224348742, 0.0191037924, 0.0101841138, -0.0137184030, -0.0768730410, -0.2428590150", \
                        "0.0236903580, 0.0224332272, 0.0191023254, 0.0101795868, -0.0137223900, -0.0768826080, -0.2428694820", \
                        "0.0237038130, 0.0224495622, 0.0191188404, 0.0101959218, -0.0137069550, -0.0768684330, -0.2428481070", \
                        "0.0237819240, 0.0225251532, 0.0191962314, 0.0102684528, -0.0136265040, -0.0767860020, -0.2427611760", \
                        "0.0238883670, 0.0226357362, 0.0193017744, 0.0103756158, -0.0135180810, -0.0766712790, -0.2426442930", \
                        "0.0240327810, 0.0227772702, 0.0194494284, 0.0105220098, -0.0133720470, -0.0765185850, -0.2424885390");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0277424910, 0.0290996802, 0.0326620584, 0.0419832198, 0.0663428430, 0.1302408450, 0.2984666310", \
                        "0.0277348050, 0.0290954142, 0.0326559924, 0.0419859738, 0.0663421770, 0.1302268590, 0.2984598450", \
                        "0.0277363980, 0.0291006072, 0.0326593854, 0.0419922468, 0.0663426900, 0.1302264720, 0.2984576580", \
                        "0.0276891930, 0.0290454822, 0.0326094804, 0.0419322618, 0.0662908050, 0.1301708070, 0.2984073930", \
                        "0.0276204240, 0.0289770732, 0.0325349514, 0.0418566528, 0.0662112360, 0.1300924980, 0.2983254840", \
                        "0.0275450670, 0.0289047762, 0.0324628344, 0.0417710358, 0.0661293990, 0.1300029210, 0.2982467070", \
                        "0.0274668210, 0.0288182502, 0.0323746884, 0.0416828898, 0.0660293730, 0.1298850750, 0.2981288610");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0345093255, 0.0332440047, 0.0299005029, 0.0209894643, -0.0028132425, -0.0658214955, -0.2316619845", \
                        "0.0343875690, 0.0331224282, 0.0297779814, 0.0208684728, -0.0029285190, -0.0659304270, -0.2317778460", \
                        "0.0342289935, 0.0329616027, 0.0296175609, 0.0207103923, -0.0030838995, -0.0660841425, -0.2319366915", \
                        "0.0340933905, 0.0328214547, 0.0294748479, 0.0205627743, -0.0032183775, -0.0662125005, -0.2320633845", \
                        "0.0339745680, 0.0326993922, 0.0293292054, 0.0204094368, -0.0033364350, -0.0662882130, -0.2321226720", \
                        "0.0338210640, 0.0325213182, 0.0291320514, 0.0201908178, -0.0035299890, -0.0664044570, -0.2321940060", \
                        "0.0342707310, 0.0329463252, 0.0295010334, 0.0204871248, -0.0032889420, -0.0661492350, -0.2318812290");
                }
                related_pin : "RESET_B";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            max_capacitance : 0.1191022178;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.3982210000, 0.4041240000, 0.4176880000, 0.4465270000, 0.5063040000, 0.6400160000, 0.9755910000", \
                        "0.4028830000, 0.4087750000, 0.4223450000, 0.4511770000, 0.5109420000, 0.6446500000, 0.9802220000", \
                        "0.4138700000, 0.4197570000, 0.4333280000, 0.4621480000, 0.5219280000, 0.6556140000, 0.9911930000", \
                        "0.4390860000, 0.4449750000, 0.4585190000, 0.4873460000, 0.5471360000, 0.6808530000, 1.0164500000", \
                        "0.4830840000, 0.4889690000, 0.5025250000, 0.5313820000, 0.5911340000, 0.7248670000, 1.0604800000", \
                        "0.5405870000, 0.5464950000, 0.5600370000, 0.5888580000, 0.6486890000, 0.7824180000, 1.1180100000", \
                        "0.6016590000, 0.6075500000, 0.6211140000, 0.6499870000, 0.7097770000, 0.8435050000, 1.1791400000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.3296620000, 0.3375980000, 0.3576260000, 0.4076900000, 0.5355850000, 0.8681370000, 1.7402600000", \
                        "0.3342480000, 0.3422120000, 0.3622630000, 0.4123250000, 0.5402230000, 0.8727150000, 1.7448800000", \
                        "0.3450860000, 0.3530780000, 0.3731290000, 0.4232780000, 0.5510770000, 0.8836230000, 1.7557500000", \
                        "0.3697370000, 0.3777080000, 0.3977060000, 0.4478290000, 0.5756840000, 0.9082590000, 1.7804000000", \
                        "0.4141480000, 0.4221290000, 0.4421400000, 0.4922360000, 0.6200550000, 0.9525830000, 1.8247800000", \
                        "0.4739740000, 0.4819600000, 0.5019660000, 0.5520320000, 0.6799340000, 1.0124500000, 1.8846400000", \
                        "0.5407230000, 0.5486620000, 0.5687260000, 0.6187850000, 0.7466510000, 1.0791800000, 1.9513100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0489406000, 0.0528222000, 0.0625698000, 0.0868923000, 0.1477590000, 0.3097900000, 0.7547380000", \
                        "0.0489304000, 0.0528260000, 0.0625635000, 0.0869110000, 0.1477600000, 0.3097710000, 0.7546470000", \
                        "0.0489281000, 0.0528302000, 0.0625297000, 0.0868981000, 0.1477590000, 0.3097660000, 0.7547060000", \
                        "0.0489131000, 0.0528257000, 0.0626017000, 0.0869073000, 0.1477570000, 0.3097800000, 0.7547470000", \
                        "0.0489312000, 0.0528315000, 0.0625654000, 0.0869071000, 0.1477560000, 0.3097780000, 0.7546930000", \
                        "0.0489114000, 0.0528338000, 0.0625709000, 0.0869078000, 0.1477150000, 0.3097910000, 0.7549140000", \
                        "0.0489199000, 0.0528322000, 0.0626012000, 0.0869042000, 0.1477500000, 0.3097680000, 0.7546040000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0676842000, 0.0767298000, 0.1007410000, 0.1664970000, 0.3450480000, 0.8195720000, 2.0652800000", \
                        "0.0676763000, 0.0767296000, 0.1007130000, 0.1665510000, 0.3450920000, 0.8191050000, 2.0648800000", \
                        "0.0676882000, 0.0767428000, 0.1007360000, 0.1665510000, 0.3448290000, 0.8195670000, 2.0652300000", \
                        "0.0676781000, 0.0767526000, 0.1007230000, 0.1664680000, 0.3450730000, 0.8195840000, 2.0648400000", \
                        "0.0676799000, 0.0767342000, 0.1007370000, 0.1665230000, 0.3450750000, 0.8195790000, 2.0653300000", \
                        "0.0677022000, 0.0767535000, 0.1007440000, 0.1664860000, 0.3448720000, 0.8195370000, 2.0653400000", \
                        "0.0677214000, 0.0767929000, 0.1007530000, 0.1665630000, 0.3450830000, 0.8188570000, 2.0652100000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.2069460000, 0.2135110000, 0.2287310000, 0.2613770000, 0.3223820000, 0.4580060000, 0.7942600000", \
                        "0.2117950000, 0.2183850000, 0.2335910000, 0.2662340000, 0.3272520000, 0.4629080000, 0.7991440000", \
                        "0.2245650000, 0.2311260000, 0.2462970000, 0.2789480000, 0.3399890000, 0.4756590000, 0.8118680000", \
                        "0.2561650000, 0.2627130000, 0.2778950000, 0.3105000000, 0.3715680000, 0.5073730000, 0.8433940000", \
                        "0.3315280000, 0.3380220000, 0.3530840000, 0.3856940000, 0.4468000000, 0.5830900000, 0.9185120000", \
                        "0.4969670000, 0.5040040000, 0.5200590000, 0.5539060000, 0.6150130000, 0.7515320000, 1.0862000000", \
                        "0.7812230000, 0.7904040000, 0.8112780000, 0.8529910000, 0.9207760000, 1.0569900000, 1.3913700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0554967000, 0.0598929000, 0.0710974000, 0.0947844000, 0.1535670000, 0.3200910000, 0.7554730000", \
                        "0.0555351000, 0.0598581000, 0.0710896000, 0.0947864000, 0.1535520000, 0.3201070000, 0.7554220000", \
                        "0.0555918000, 0.0599077000, 0.0710818000, 0.0947886000, 0.1535940000, 0.3200680000, 0.7554200000", \
                        "0.0555646000, 0.0599107000, 0.0711367000, 0.0947917000, 0.1539370000, 0.3199200000, 0.7551900000", \
                        "0.0555032000, 0.0599462000, 0.0710357000, 0.0947717000, 0.1552780000, 0.3191320000, 0.7544100000", \
                        "0.0632120000, 0.0672713000, 0.0774898000, 0.0987116000, 0.1599520000, 0.3166550000, 0.7534180000", \
                        "0.0900477000, 0.0947057000, 0.1050630000, 0.1266330000, 0.1757890000, 0.3154870000, 0.7534060000");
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
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0261912510, 0.0249712848, 0.0216051300, 0.0123907392, -0.0121952430, -0.0773428230, -0.2497926690", \
                        "0.0261832050, 0.0249670188, 0.0216008640, 0.0123940332, -0.0121980690, -0.0773526690, -0.2498010750", \
                        "0.0261849780, 0.0249691518, 0.0216044370, 0.0123988662, -0.0121952160, -0.0773544960, -0.2498002020", \
                        "0.0261361530, 0.0249214068, 0.0215548920, 0.0123421212, -0.0122507010, -0.0774094410, -0.2498528070", \
                        "0.0260659440, 0.0248481378, 0.0214789230, 0.0122670522, -0.0123284700, -0.0774841500, -0.2499287760", \
                        "0.0259943670, 0.0247769208, 0.0214118460, 0.0121934952, -0.0123951870, -0.0775598670, -0.2499981930", \
                        "0.0259137810, 0.0246936348, 0.0213235200, 0.0121103892, -0.0124950330, -0.0776714130, -0.2501262990");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0253240110, 0.0267205248, 0.0303608700, 0.0398383992, 0.0645290370, 0.1296020970, 0.3014913510", \
                        "0.0253170450, 0.0267115788, 0.0303485040, 0.0398316132, 0.0645154110, 0.1295989110, 0.3014773650", \
                        "0.0253162980, 0.0267097518, 0.0303481170, 0.0398296062, 0.0645085440, 0.1295967240, 0.3014733780", \
                        "0.0253299330, 0.0267262668, 0.0303626520, 0.0398446812, 0.0645295590, 0.1296184590, 0.3015131130", \
                        "0.0254087640, 0.0268013178, 0.0304420230, 0.0399195522, 0.0646130700, 0.1297237500, 0.3016472040", \
                        "0.0255157470, 0.0269106408, 0.0305479260, 0.0399836952, 0.0647229330, 0.1298969730, 0.3019032270", \
                        "0.0256587210, 0.0270543348, 0.0306909000, 0.0401261292, 0.0647028270, 0.1300905270, 0.3023091810");
                }
            }
            internal_power () {
                fall_power ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "RESET_B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0361439955, 0.0375410493, 0.0411912495, 0.0506731437, 0.0753918165, 0.1405471815, 0.3125250855", \
                        "0.0360235440, 0.0374197428, 0.0410676930, 0.0505486872, 0.0752709150, 0.1404353250, 0.3124087290", \
                        "0.0358660935, 0.0372607173, 0.0409097025, 0.0503917317, 0.0751144995, 0.1402830945, 0.3122569485", \
                        "0.0357322005, 0.0371273643, 0.0407759445, 0.0502551387, 0.0749785815, 0.1401511365, 0.3121380405", \
                        "0.0356199480, 0.0370167768, 0.0406582470, 0.0501349212, 0.0748603890, 0.1400434740, 0.3120474780", \
                        "0.0354714390, 0.0368576478, 0.0404875080, 0.0499313322, 0.0747076500, 0.1399260150, 0.3119754690", \
                        "0.0359354610, 0.0373087548, 0.0409113000, 0.0503742942, 0.0749734920, 0.1403914770, 0.3125804310");
                }
            }
            max_capacitance : 0.0807840184;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.3545380000, 0.3617730000, 0.3772400000, 0.4105590000, 0.4906360000, 0.6990700000, 1.2503200000", \
                        "0.3590910000, 0.3663880000, 0.3818760000, 0.4152310000, 0.4952770000, 0.7036970000, 1.2549100000", \
                        "0.3699500000, 0.3772300000, 0.3927340000, 0.4261490000, 0.5061450000, 0.7145610000, 1.2658200000", \
                        "0.3946040000, 0.4018910000, 0.4173080000, 0.4507090000, 0.5307360000, 0.7392070000, 1.2904300000", \
                        "0.4389910000, 0.4462830000, 0.4617390000, 0.4951260000, 0.5751240000, 0.7835550000, 1.3348300000", \
                        "0.4988420000, 0.5061180000, 0.5215840000, 0.5549240000, 0.6349680000, 0.8434110000, 1.3946900000", \
                        "0.5655760000, 0.5728400000, 0.5883440000, 0.6216950000, 0.7017430000, 0.9101430000, 1.4613600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.4410970000, 0.4525650000, 0.4815110000, 0.5559900000, 0.7501700000, 1.2615600000, 2.6134300000", \
                        "0.4457640000, 0.4571980000, 0.4861420000, 0.5606260000, 0.7548050000, 1.2662400000, 2.6180500000", \
                        "0.4567500000, 0.4681820000, 0.4971240000, 0.5716160000, 0.7657330000, 1.2772000000, 2.6290200000", \
                        "0.4819640000, 0.4934000000, 0.5223190000, 0.5967960000, 0.7909820000, 1.3024400000, 2.6542700000", \
                        "0.5259670000, 0.5373930000, 0.5663230000, 0.6408390000, 0.8349800000, 1.3464300000, 2.6982700000", \
                        "0.5834750000, 0.5949420000, 0.6238590000, 0.6983300000, 0.8925730000, 1.4040300000, 2.7558200000", \
                        "0.6445360000, 0.6559730000, 0.6849210000, 0.7594390000, 0.9535950000, 1.4650400000, 2.8168500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0194588000, 0.0252899000, 0.0399106000, 0.0772395000, 0.1792410000, 0.4570510000, 1.1947600000", \
                        "0.0194681000, 0.0252898000, 0.0399018000, 0.0772077000, 0.1793760000, 0.4570450000, 1.1947400000", \
                        "0.0194582000, 0.0253680000, 0.0399069000, 0.0772294000, 0.1793000000, 0.4570520000, 1.1947500000", \
                        "0.0194230000, 0.0252981000, 0.0398851000, 0.0772390000, 0.1794250000, 0.4570030000, 1.1947600000", \
                        "0.0194491000, 0.0252824000, 0.0398726000, 0.0772281000, 0.1793850000, 0.4570140000, 1.1947700000", \
                        "0.0194649000, 0.0253286000, 0.0398970000, 0.0772568000, 0.1793290000, 0.4570090000, 1.1947700000", \
                        "0.0194386000, 0.0252975000, 0.0399180000, 0.0772129000, 0.1794290000, 0.4570110000, 1.1947100000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0310871000, 0.0451036000, 0.0840124000, 0.1890120000, 0.4678990000, 1.2059200000, 3.1563100000", \
                        "0.0311023000, 0.0450797000, 0.0839974000, 0.1890100000, 0.4678990000, 1.2059400000, 3.1563900000", \
                        "0.0311022000, 0.0450776000, 0.0839990000, 0.1889970000, 0.4678980000, 1.2059300000, 3.1563400000", \
                        "0.0310907000, 0.0450706000, 0.0840038000, 0.1890160000, 0.4679020000, 1.2059400000, 3.1563000000", \
                        "0.0310873000, 0.0450756000, 0.0839980000, 0.1889510000, 0.4679000000, 1.2059400000, 3.1563500000", \
                        "0.0311025000, 0.0451045000, 0.0840004000, 0.1890040000, 0.4678340000, 1.2054900000, 3.1564700000", \
                        "0.0310889000, 0.0450857000, 0.0840053000, 0.1890410000, 0.4679020000, 1.2058800000, 3.1564000000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.2532440000, 0.2649830000, 0.2944170000, 0.3695890000, 0.5634940000, 1.0739500000, 2.4229800000", \
                        "0.2581260000, 0.2698590000, 0.2992710000, 0.3744740000, 0.5683380000, 1.0787600000, 2.4278500000", \
                        "0.2709340000, 0.2826410000, 0.3120160000, 0.3872220000, 0.5811100000, 1.0915600000, 2.4406200000", \
                        "0.3025030000, 0.3142420000, 0.3436630000, 0.4188290000, 0.6127310000, 1.1231800000, 2.4722800000", \
                        "0.3778400000, 0.3896240000, 0.4189580000, 0.4941750000, 0.6880640000, 1.1985000000, 2.5476200000", \
                        "0.5451410000, 0.5569810000, 0.5864160000, 0.6615240000, 0.8555360000, 1.3660700000, 2.7152000000", \
                        "0.8368320000, 0.8491910000, 0.8786420000, 0.9540830000, 1.1482600000, 1.6589700000, 3.0080900000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0324361000, 0.0464952000, 0.0856208000, 0.1903330000, 0.4677860000, 1.2035100000, 3.1502300000", \
                        "0.0324309000, 0.0465030000, 0.0856042000, 0.1903510000, 0.4677830000, 1.2035900000, 3.1502200000", \
                        "0.0324270000, 0.0464988000, 0.0855704000, 0.1904250000, 0.4677830000, 1.2035600000, 3.1502400000", \
                        "0.0324496000, 0.0464900000, 0.0855650000, 0.1903530000, 0.4676950000, 1.2035800000, 3.1502300000", \
                        "0.0324200000, 0.0465058000, 0.0855869000, 0.1903780000, 0.4677110000, 1.2035900000, 3.1503000000", \
                        "0.0330355000, 0.0469539000, 0.0859456000, 0.1904450000, 0.4676850000, 1.2035400000, 3.1504500000", \
                        "0.0363310000, 0.0492525000, 0.0867907000, 0.1909610000, 0.4677180000, 1.2035000000, 3.1504600000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0030015583;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0029513444;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0040776345, 0.0040688910, 0.0040640715, 0.0040623795, 0.0040629420, 0.0040652010, 0.0040713390");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0040526820, -0.0040482450, -0.0040445190, -0.0040428765, -0.0040419000, -0.0040404195, -0.0040373370");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030517722;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.2190510000, -0.1167830000, 0.1352130000", \
                        "-0.3550840000, -0.2657280000, -0.0574937000", \
                        "-0.4480810000, -0.3663520000, -0.1809690000");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2906970000, 0.4268150000, 0.7065160000", \
                        "0.4119770000, 0.5450620000, 0.8164900000", \
                        "0.5000930000, 0.6281150000, 0.8917240000");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3023120000, 0.8333333333, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        }
}
