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
            value : 0.0121838940;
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
            value : 0.0179956620;
            when : "RESET_B&!CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0142601040;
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
            value : 0.0180437400;
            when : "RESET_B&CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0124171560;
            when : "RESET_B&CLK&D&!Q&Q_N";
        }
        area : 2.5024000000;
        cell_leakage_power : 0.0154031700;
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
            capacitance : 0.0018595222;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018594278;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0209709000, 0.0208371600, 0.0206514900, 0.0204581700, 0.0203147100, 0.0204197400, 0.0211275900");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0158362380, 0.0157701690, 0.0156410370, 0.0154031580, 0.0151886520, 0.0152154360, 0.0158901930");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018596167;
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
            capacitance : 0.0015809722;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015759778;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0101288970, 0.0100825245, 0.0100215855, 0.0099604530, 0.0099115560, 0.0098859150, 0.0099997560");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0064226610, 0.0063933615, 0.0063605790, 0.0063104940, 0.0062509050, 0.0062181315, 0.0063308115");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015859667;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1890970000, 0.3656650000, 0.6654050000", \
                        "0.0572222000, 0.2347000000, 0.5344030000", \
                        "-0.0275248000, 0.1557410000, 0.4522090000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0985090000, 0.2011020000, 0.2696900000", \
                        "0.0140581000, 0.1034140000, 0.1605220000", \
                        "0.0178711000, 0.0974121000, 0.1448970000");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0681536000, -0.2377320000, -0.4917620000", \
                        "0.0446326000, -0.1300460000, -0.3893030000", \
                        "0.1155150000, -0.0613200000, -0.3212890000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0403765000, -0.1325200000, -0.1782740000", \
                        "0.0073137100, -0.0718184000, -0.1091310000", \
                        "-0.0026855500, -0.0756632000, -0.1102290000");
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
                    values("0.0236964420, 0.0224420112, 0.0191100294, 0.0101845908, -0.0137139660, -0.0768779640, -0.2428754580", \
                        "0.0236883510, 0.0224319402, 0.0191019384, 0.0101777598, -0.0137216970, -0.0768934350, -0.2428909290", \
                        "0.0236853630, 0.0224287722, 0.0190978704, 0.0101722518, -0.0137268450, -0.0769039830, -0.2429009370", \
                        "0.0236982420, 0.0224420112, 0.0191107494, 0.0101872908, -0.0137119860, -0.0768930840, -0.2428914780", \
                        "0.0237750480, 0.0225188172, 0.0191880954, 0.0102642768, -0.0136346400, -0.0768157380, -0.2428193520", \
                        "0.0238811040, 0.0226275732, 0.0192941514, 0.0103701528, -0.0135271440, -0.0767012220, -0.2427154560", \
                        "0.0240239070, 0.0227682162, 0.0194374944, 0.0105093558, -0.0133847010, -0.0765575190, -0.2425881330");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0277390620, 0.0290946312, 0.0326544894, 0.0419868108, 0.0663413940, 0.1302377760, 0.2984779620", \
                        "0.0277369110, 0.0290914002, 0.0326496384, 0.0419830398, 0.0663334830, 0.1302246450, 0.2984648310", \
                        "0.0277326630, 0.0290914722, 0.0326531304, 0.0419832918, 0.0663362550, 0.1302187770, 0.2984571630", \
                        "0.0276848820, 0.0290409912, 0.0326040894, 0.0419317308, 0.0662839740, 0.1301632560, 0.2984016420", \
                        "0.0276146280, 0.0289709172, 0.0325282554, 0.0418519368, 0.0662092200, 0.1300861620, 0.2983209480", \
                        "0.0275450040, 0.0289002132, 0.0324573714, 0.0417700728, 0.0661246560, 0.1300035780, 0.2982347640", \
                        "0.0274624470, 0.0288115362, 0.0323692344, 0.0416745558, 0.0660228390, 0.1298742210, 0.2981216070");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0345088530, 0.0332413272, 0.0298955754, 0.0209784618, -0.0028247400, -0.0658543680, -0.2317102470", \
                        "0.0343877895, 0.0331201737, 0.0297753219, 0.0208617183, -0.0029400435, -0.0659566665, -0.2318152005", \
                        "0.0342295380, 0.0329609322, 0.0296166654, 0.0207043218, -0.0030939300, -0.0661093380, -0.2319683220", \
                        "0.0340949340, 0.0328211532, 0.0294708564, 0.0205581978, -0.0032300640, -0.0662328270, -0.2320928910", \
                        "0.0339717690, 0.0326950182, 0.0293291064, 0.0204043878, -0.0033454440, -0.0663073920, -0.2321512560", \
                        "0.0338180040, 0.0325201032, 0.0291285414, 0.0201878478, -0.0035379090, -0.0664251570, -0.2322217260", \
                        "0.0342709560, 0.0329465052, 0.0295017984, 0.0204863148, -0.0032865570, -0.0661508550, -0.2318869440");
                }
                related_pin : "RESET_B";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            max_capacitance : 0.1191020307;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.3982430000, 0.4041460000, 0.4177030000, 0.4465460000, 0.5063200000, 0.6400330000, 0.9757290000", \
                        "0.4028860000, 0.4087750000, 0.4223260000, 0.4511740000, 0.5109580000, 0.6446840000, 0.9803810000", \
                        "0.4138780000, 0.4197670000, 0.4333250000, 0.4621450000, 0.5219320000, 0.6556500000, 0.9913470000", \
                        "0.4390940000, 0.4449830000, 0.4585420000, 0.4873620000, 0.5471340000, 0.6808620000, 1.0165600000", \
                        "0.4830830000, 0.4889850000, 0.5025390000, 0.5313930000, 0.5911370000, 0.7249040000, 1.0605800000", \
                        "0.5405490000, 0.5464530000, 0.5600160000, 0.5888570000, 0.6486290000, 0.7824130000, 1.1180700000", \
                        "0.6016670000, 0.6075550000, 0.6211140000, 0.6499830000, 0.7097770000, 0.8435010000, 1.1791600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.3296470000, 0.3375950000, 0.3576100000, 0.4077390000, 0.5356040000, 0.8681220000, 1.7403100000", \
                        "0.3342890000, 0.3422260000, 0.3622420000, 0.4123780000, 0.5402080000, 0.8727510000, 1.7449200000", \
                        "0.3450880000, 0.3530690000, 0.3730870000, 0.4232340000, 0.5510590000, 0.8834970000, 1.7557200000", \
                        "0.3697310000, 0.3777040000, 0.3977440000, 0.4478010000, 0.5756840000, 0.9081660000, 1.7803500000", \
                        "0.4141450000, 0.4221210000, 0.4421440000, 0.4922160000, 0.6200680000, 0.9525720000, 1.8247800000", \
                        "0.4740460000, 0.4819980000, 0.5020040000, 0.5520910000, 0.6799270000, 1.0124300000, 1.8845700000", \
                        "0.5407350000, 0.5486790000, 0.5687320000, 0.6188130000, 0.7466520000, 1.0791700000, 1.9512900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0489267000, 0.0528271000, 0.0625642000, 0.0869169000, 0.1477630000, 0.3097680000, 0.7547370000", \
                        "0.0489217000, 0.0528315000, 0.0625634000, 0.0868950000, 0.1477590000, 0.3097680000, 0.7547260000", \
                        "0.0489208000, 0.0528319000, 0.0625747000, 0.0868949000, 0.1477590000, 0.3097770000, 0.7547510000", \
                        "0.0489154000, 0.0528284000, 0.0625811000, 0.0868909000, 0.1477460000, 0.3097770000, 0.7547510000", \
                        "0.0489313000, 0.0528227000, 0.0625567000, 0.0868818000, 0.1477580000, 0.3097820000, 0.7546860000", \
                        "0.0489271000, 0.0528326000, 0.0625371000, 0.0869033000, 0.1477630000, 0.3097910000, 0.7549050000", \
                        "0.0489271000, 0.0528390000, 0.0625871000, 0.0869024000, 0.1477500000, 0.3097680000, 0.7546100000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0676699000, 0.0767294000, 0.1007340000, 0.1664960000, 0.3449620000, 0.8195700000, 2.0653200000", \
                        "0.0676693000, 0.0767301000, 0.1007340000, 0.1664670000, 0.3449350000, 0.8195800000, 2.0651600000", \
                        "0.0676775000, 0.0767302000, 0.1007350000, 0.1664650000, 0.3450810000, 0.8195650000, 2.0650800000", \
                        "0.0676817000, 0.0767529000, 0.1007240000, 0.1664790000, 0.3450940000, 0.8190800000, 2.0650800000", \
                        "0.0676787000, 0.0767288000, 0.1007370000, 0.1664650000, 0.3450630000, 0.8193660000, 2.0653400000", \
                        "0.0676873000, 0.0767661000, 0.1007560000, 0.1665230000, 0.3448800000, 0.8195890000, 2.0653300000", \
                        "0.0677357000, 0.0767961000, 0.1007570000, 0.1664810000, 0.3450730000, 0.8184510000, 2.0649800000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.2069690000, 0.2135420000, 0.2287420000, 0.2614060000, 0.3224020000, 0.4580810000, 0.7942340000", \
                        "0.2118260000, 0.2184210000, 0.2336040000, 0.2662810000, 0.3272780000, 0.4629820000, 0.7991250000", \
                        "0.2245620000, 0.2311250000, 0.2463220000, 0.2789850000, 0.3400190000, 0.4757460000, 0.8118590000", \
                        "0.2561750000, 0.2627590000, 0.2778950000, 0.3105710000, 0.3715620000, 0.5074600000, 0.8433750000", \
                        "0.3315350000, 0.3380380000, 0.3531260000, 0.3857450000, 0.4467930000, 0.5831290000, 0.9184440000", \
                        "0.4969670000, 0.5040030000, 0.5200820000, 0.5539380000, 0.6150290000, 0.7514560000, 1.0860800000", \
                        "0.7812160000, 0.7904140000, 0.8112910000, 0.8530180000, 0.9208260000, 1.0568400000, 1.3911000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0555347000, 0.0598831000, 0.0710395000, 0.0948059000, 0.1536230000, 0.3200140000, 0.7553210000", \
                        "0.0556112000, 0.0598769000, 0.0710137000, 0.0947864000, 0.1536130000, 0.3200400000, 0.7553040000", \
                        "0.0555235000, 0.0599210000, 0.0711065000, 0.0948070000, 0.1536830000, 0.3200140000, 0.7556280000", \
                        "0.0555731000, 0.0599535000, 0.0710745000, 0.0947929000, 0.1540090000, 0.3198220000, 0.7554130000", \
                        "0.0555420000, 0.0598770000, 0.0710462000, 0.0947718000, 0.1554090000, 0.3190370000, 0.7545400000", \
                        "0.0631585000, 0.0672717000, 0.0775070000, 0.0987131000, 0.1599610000, 0.3165200000, 0.7531340000", \
                        "0.0900129000, 0.0947999000, 0.1050820000, 0.1266720000, 0.1756690000, 0.3151370000, 0.7533890000");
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
                    values("0.0261853020, 0.0249662358, 0.0215981010, 0.0123966702, -0.0121997520, -0.0773460720, -0.2497831380", \
                        "0.0261851310, 0.0249630048, 0.0215932500, 0.0123900192, -0.0122051430, -0.0773556030, -0.2497937490", \
                        "0.0261801630, 0.0249628968, 0.0215978220, 0.0123900912, -0.0122041710, -0.0773632710, -0.2498012370", \
                        "0.0261320220, 0.0249169158, 0.0215495010, 0.0123412302, -0.0122559120, -0.0774137520, -0.2498551380", \
                        "0.0260605080, 0.0248423418, 0.0214727670, 0.0122623362, -0.0123333660, -0.0774924660, -0.2499315120", \
                        "0.0259970040, 0.0247784778, 0.0214056630, 0.0121966722, -0.0124015500, -0.0775622700, -0.2500043760", \
                        "0.0259099470, 0.0246901608, 0.0213214860, 0.0121054752, -0.0124997670, -0.0776810070, -0.2501285130");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0253225620, 0.0267179958, 0.0303547410, 0.0398326302, 0.0645218280, 0.1296098280, 0.3014846820", \
                        "0.0253141110, 0.0267079248, 0.0303464700, 0.0398257992, 0.0645130170, 0.1295966970, 0.3014733510", \
                        "0.0253113030, 0.0267051168, 0.0303429420, 0.0398211912, 0.0645105690, 0.1295926290, 0.3014746830", \
                        "0.0253241820, 0.0267187158, 0.0303560010, 0.0398373102, 0.0645281280, 0.1296163080, 0.3015073620", \
                        "0.0254015280, 0.0267955218, 0.0304342470, 0.0399128562, 0.0646016940, 0.1297192140, 0.3016390680", \
                        "0.0255081240, 0.0269024778, 0.0305388630, 0.0399764322, 0.0647250300, 0.1298940300, 0.3018984840", \
                        "0.0256498470, 0.0270445608, 0.0306789660, 0.0401096952, 0.0646919730, 0.1300796730, 0.3022965270");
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
                    values("0.0361437030, 0.0375380118, 0.0411853770, 0.0506622312, 0.0753773490, 0.1405129590, 0.3124724130", \
                        "0.0360234045, 0.0374170383, 0.0410650785, 0.0505401777, 0.0752563755, 0.1404049905, 0.3123684945", \
                        "0.0358654680, 0.0372609018, 0.0409092120, 0.0503868762, 0.0751016790, 0.1402551090, 0.3122231130", \
                        "0.0357332940, 0.0371267028, 0.0407725830, 0.0502487622, 0.0749688300, 0.1401299100, 0.3121051140", \
                        "0.0356175090, 0.0370125828, 0.0406579680, 0.0501273972, 0.0748550250, 0.1400282550, 0.3120255090", \
                        "0.0354677040, 0.0368564328, 0.0404822880, 0.0499301622, 0.0747000900, 0.1399124250, 0.3119582790", \
                        "0.0359354160, 0.0373084848, 0.0409122900, 0.0503739342, 0.0749779920, 0.1403968770, 0.3126002310");
                }
            }
            max_capacitance : 0.0807841007;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.3544980000, 0.3617720000, 0.3772140000, 0.4106460000, 0.4906390000, 0.6990460000, 1.2502900000", \
                        "0.3591350000, 0.3664050000, 0.3818470000, 0.4152450000, 0.4952360000, 0.7036970000, 1.2549400000", \
                        "0.3699500000, 0.3772450000, 0.3926830000, 0.4261130000, 0.5061090000, 0.7144880000, 1.2657600000", \
                        "0.3945890000, 0.4018880000, 0.4173480000, 0.4506800000, 0.5307370000, 0.7391690000, 1.2904100000", \
                        "0.4389910000, 0.4462980000, 0.4617420000, 0.4951100000, 0.5751120000, 0.7835630000, 1.3348100000", \
                        "0.4988930000, 0.5061890000, 0.5216210000, 0.5550080000, 0.6349630000, 0.8434030000, 1.3945900000", \
                        "0.5655960000, 0.5728710000, 0.5883480000, 0.6217330000, 0.7017540000, 0.9101240000, 1.4613100000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.4411300000, 0.4525700000, 0.4814990000, 0.5560020000, 0.7501720000, 1.2615900000, 2.6134300000", \
                        "0.4457620000, 0.4572000000, 0.4861220000, 0.5606410000, 0.7548080000, 1.2662400000, 2.6180800000", \
                        "0.4567540000, 0.4681910000, 0.4971210000, 0.5716120000, 0.7657950000, 1.2772100000, 2.6290500000", \
                        "0.4819710000, 0.4934080000, 0.5223380000, 0.5968310000, 0.7910030000, 1.3024300000, 2.6542600000", \
                        "0.5259730000, 0.5374040000, 0.5663390000, 0.6408510000, 0.8349280000, 1.3464700000, 2.6982800000", \
                        "0.5834440000, 0.5949020000, 0.6238190000, 0.6983430000, 0.8925180000, 1.4040200000, 2.7558200000", \
                        "0.6445450000, 0.6559800000, 0.6849060000, 0.7594330000, 0.9535940000, 1.4650300000, 2.8168500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0194320000, 0.0252896000, 0.0398737000, 0.0772247000, 0.1793120000, 0.4570450000, 1.1947300000", \
                        "0.0194958000, 0.0252884000, 0.0399083000, 0.0772895000, 0.1792550000, 0.4570130000, 1.1947800000", \
                        "0.0194646000, 0.0252898000, 0.0399037000, 0.0772876000, 0.1793830000, 0.4570380000, 1.1947700000", \
                        "0.0194368000, 0.0252982000, 0.0398900000, 0.0772348000, 0.1793750000, 0.4570420000, 1.1947700000", \
                        "0.0194609000, 0.0252895000, 0.0398852000, 0.0772367000, 0.1794160000, 0.4570440000, 1.1947700000", \
                        "0.0194236000, 0.0252903000, 0.0399354000, 0.0772438000, 0.1793160000, 0.4570040000, 1.1947700000", \
                        "0.0194778000, 0.0253032000, 0.0399070000, 0.0772279000, 0.1793830000, 0.4570090000, 1.1947500000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0310994000, 0.0450785000, 0.0839975000, 0.1889590000, 0.4679040000, 1.2059400000, 3.1563100000", \
                        "0.0310976000, 0.0450779000, 0.0839975000, 0.1889670000, 0.4678970000, 1.2059400000, 3.1563200000", \
                        "0.0310969000, 0.0450778000, 0.0839975000, 0.1889660000, 0.4678990000, 1.2059400000, 3.1562900000", \
                        "0.0310905000, 0.0450785000, 0.0839969000, 0.1890140000, 0.4679020000, 1.2059400000, 3.1562900000", \
                        "0.0311020000, 0.0450959000, 0.0839993000, 0.1890090000, 0.4678980000, 1.2059400000, 3.1563600000", \
                        "0.0311035000, 0.0451163000, 0.0839997000, 0.1889550000, 0.4679010000, 1.2054600000, 3.1564600000", \
                        "0.0310914000, 0.0450760000, 0.0839975000, 0.1890390000, 0.4679020000, 1.2058800000, 3.1564000000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.2532860000, 0.2650200000, 0.2944490000, 0.3696230000, 0.5635200000, 1.0740000000, 2.4230300000", \
                        "0.2581690000, 0.2699050000, 0.2992960000, 0.3744230000, 0.5683660000, 1.0788000000, 2.4278400000", \
                        "0.2708930000, 0.2826220000, 0.3120260000, 0.3872060000, 0.5811500000, 1.0915200000, 2.4406200000", \
                        "0.3025390000, 0.3143110000, 0.3436690000, 0.4188650000, 0.6127640000, 1.1232000000, 2.4722300000", \
                        "0.3778980000, 0.3896020000, 0.4190060000, 0.4941590000, 0.6881270000, 1.1985500000, 2.5475900000", \
                        "0.5451140000, 0.5569640000, 0.5864000000, 0.6615540000, 0.8555190000, 1.3660800000, 2.7151500000", \
                        "0.8368200000, 0.8491720000, 0.8786340000, 0.9541050000, 1.1483300000, 1.6589500000, 3.0081200000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0324364000, 0.0464949000, 0.0855890000, 0.1903210000, 0.4677820000, 1.2035800000, 3.1502400000", \
                        "0.0324634000, 0.0465150000, 0.0855929000, 0.1903530000, 0.4677690000, 1.2035700000, 3.1502800000", \
                        "0.0324479000, 0.0465020000, 0.0856017000, 0.1903100000, 0.4677680000, 1.2035800000, 3.1504500000", \
                        "0.0324102000, 0.0465131000, 0.0855594000, 0.1902890000, 0.4677750000, 1.2035700000, 3.1504600000", \
                        "0.0324511000, 0.0464889000, 0.0856137000, 0.1903730000, 0.4676220000, 1.2035800000, 3.1504600000", \
                        "0.0330300000, 0.0469484000, 0.0859445000, 0.1904430000, 0.4674730000, 1.2035400000, 3.1503200000", \
                        "0.0364273000, 0.0493853000, 0.0868070000, 0.1909820000, 0.4677100000, 1.2035400000, 3.1504600000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0030013028;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0029510667;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0040749570, 0.0040677255, 0.0040637070, 0.0040620060, 0.0040619610, 0.0040652910, 0.0040713390");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0040531995, -0.0040482900, -0.0040445100, -0.0040428090, -0.0040420665, -0.0040402260, -0.0040373370");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030515389;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.2193010000, -0.1167830000, 0.1343590000", \
                        "-0.3546350000, -0.2657270000, -0.0574951000", \
                        "-0.4480790000, -0.3663530000, -0.1809690000");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2909470000, 0.4268140000, 0.7065190000", \
                        "0.4119770000, 0.5450640000, 0.8164880000", \
                        "0.5000960000, 0.6281130000, 0.8917240000");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3023110000, 0.8333333333, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        }
}
