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
            value : 0.0163621620;
            when : "!RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0140773320;
            when : "!RESET_B&!CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0121336920;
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
            value : 0.0165477960;
            when : "RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0179956620;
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
            value : 0.0123669540;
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
        cell_leakage_power : 0.0154031625;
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
            capacitance : 0.0018595639;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018595389;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0209699100, 0.0208361700, 0.0206513100, 0.0204583500, 0.0203142600, 0.0204195600, 0.0211274100");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0158358870, 0.0157700610, 0.0156406050, 0.0154028430, 0.0151883280, 0.0152161110, 0.0158900400");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018595889;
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
            capacitance : 0.0015809750;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015759889;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0101279655, 0.0100821105, 0.0100211400, 0.0099602955, 0.0099117045, 0.0098859150, 0.0099996975");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0064234665, 0.0063933615, 0.0063603900, 0.0063103770, 0.0062507025, 0.0062184465, 0.0063307350");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015859611;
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
                    values("0.0985090000, 0.2011030000, 0.2696880000", \
                        "0.0140583000, 0.1034120000, 0.1605240000", \
                        "0.0178694000, 0.0974137000, 0.1448970000");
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
                    values("0.0236973330, 0.0224412822, 0.0191141604, 0.0101872818, -0.0137078550, -0.0768655530, -0.2428407270", \
                        "0.0236897190, 0.0224345682, 0.0191034864, 0.0101832678, -0.0137183490, -0.0768733470, -0.2428595010", \
                        "0.0236902950, 0.0224311842, 0.0191022624, 0.0101795238, -0.0137228130, -0.0768817710, -0.2428709850", \
                        "0.0237046770, 0.0224502462, 0.0191186244, 0.0101957058, -0.0137093310, -0.0768668490, -0.2428476030", \
                        "0.0237813120, 0.0225241812, 0.0191941794, 0.0102687408, -0.0136247760, -0.0767840940, -0.2427623280", \
                        "0.0238897890, 0.0226357182, 0.0193010364, 0.0103766778, -0.0135170190, -0.0766694970, -0.2426441310", \
                        "0.0240345000, 0.0227741292, 0.0194446674, 0.0105217488, -0.0133719480, -0.0765184860, -0.2424891600");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0277415730, 0.0290987622, 0.0326611404, 0.0419823018, 0.0663419250, 0.1302399270, 0.2984657130", \
                        "0.0277343190, 0.0290951082, 0.0326556864, 0.0419856678, 0.0663418710, 0.1302265530, 0.2984595390", \
                        "0.0277363350, 0.0291007242, 0.0326593224, 0.0419921838, 0.0663426270, 0.1302264090, 0.2984575950", \
                        "0.0276887970, 0.0290454462, 0.0326094444, 0.0419322258, 0.0662907690, 0.1301707710, 0.2984073570", \
                        "0.0276198120, 0.0289764612, 0.0325343394, 0.0418560408, 0.0662106240, 0.1300918860, 0.2983248720", \
                        "0.0275450490, 0.0289047582, 0.0324628164, 0.0417710178, 0.0661293810, 0.1300029030, 0.2982466890", \
                        "0.0274669200, 0.0288183492, 0.0323747874, 0.0416829888, 0.0660294720, 0.1298851740, 0.2981289600");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0345139740, 0.0332470332, 0.0299017314, 0.0209933028, -0.0028121490, -0.0658184670, -0.2316603960", \
                        "0.0343861335, 0.0331231527, 0.0297801009, 0.0208706373, -0.0029273895, -0.0659294325, -0.2317777965", \
                        "0.0342266490, 0.0329610582, 0.0296178714, 0.0207107478, -0.0030828240, -0.0660839670, -0.2319348510", \
                        "0.0340924410, 0.0328220352, 0.0294746634, 0.0205629048, -0.0032189670, -0.0662125050, -0.2320661340", \
                        "0.0339743790, 0.0326991132, 0.0293292864, 0.0204092478, -0.0033369390, -0.0662877720, -0.2321192160", \
                        "0.0338210190, 0.0325213632, 0.0291320514, 0.0201920328, -0.0035306640, -0.0664049520, -0.2321940960", \
                        "0.0342728910, 0.0329452902, 0.0295017534, 0.0204870348, -0.0032906070, -0.0661487400, -0.2318820390");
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
                    values("0.3982210000, 0.4041220000, 0.4176890000, 0.4465380000, 0.5063140000, 0.6400120000, 0.9755910000", \
                        "0.4028860000, 0.4087510000, 0.4223450000, 0.4511770000, 0.5109440000, 0.6446430000, 0.9802220000", \
                        "0.4138700000, 0.4197260000, 0.4333260000, 0.4621480000, 0.5219180000, 0.6556240000, 0.9911930000", \
                        "0.4390700000, 0.4449630000, 0.4585180000, 0.4873480000, 0.5471440000, 0.6808550000, 1.0164500000", \
                        "0.4830840000, 0.4889700000, 0.5025390000, 0.5313790000, 0.5911470000, 0.7248810000, 1.0604800000", \
                        "0.5405900000, 0.5464950000, 0.5600250000, 0.5888600000, 0.6486940000, 0.7824140000, 1.1180100000", \
                        "0.6016620000, 0.6075490000, 0.6211120000, 0.6499800000, 0.7097770000, 0.8435060000, 1.1791300000");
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
                    values("0.0489405000, 0.0528359000, 0.0625634000, 0.0869015000, 0.1477590000, 0.3097710000, 0.7547380000", \
                        "0.0489289000, 0.0527786000, 0.0625635000, 0.0869156000, 0.1477590000, 0.3097740000, 0.7546410000", \
                        "0.0489281000, 0.0528294000, 0.0625298000, 0.0868981000, 0.1477590000, 0.3097610000, 0.7546380000", \
                        "0.0489132000, 0.0528371000, 0.0626021000, 0.0869095000, 0.1477570000, 0.3097800000, 0.7547480000", \
                        "0.0489311000, 0.0528321000, 0.0625656000, 0.0869071000, 0.1477570000, 0.3097700000, 0.7546930000", \
                        "0.0489206000, 0.0528338000, 0.0625935000, 0.0869105000, 0.1477610000, 0.3097890000, 0.7549150000", \
                        "0.0489307000, 0.0528237000, 0.0625699000, 0.0868881000, 0.1477500000, 0.3097680000, 0.7546140000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0676842000, 0.0767298000, 0.1007410000, 0.1664970000, 0.3450480000, 0.8195720000, 2.0652800000", \
                        "0.0676763000, 0.0767296000, 0.1007130000, 0.1665510000, 0.3450920000, 0.8191430000, 2.0648800000", \
                        "0.0676882000, 0.0767428000, 0.1007360000, 0.1665510000, 0.3448300000, 0.8195670000, 2.0652300000", \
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
                    values("0.2069300000, 0.2135130000, 0.2287130000, 0.2613780000, 0.3223680000, 0.4580020000, 0.7942600000", \
                        "0.2117940000, 0.2183830000, 0.2335890000, 0.2662460000, 0.3272530000, 0.4629090000, 0.7991630000", \
                        "0.2245410000, 0.2311340000, 0.2463090000, 0.2789700000, 0.3400130000, 0.4756370000, 0.8118680000", \
                        "0.2561750000, 0.2627140000, 0.2778860000, 0.3105000000, 0.3715460000, 0.5073730000, 0.8433980000", \
                        "0.3315210000, 0.3380210000, 0.3531340000, 0.3857000000, 0.4468020000, 0.5830890000, 0.9185120000", \
                        "0.4969550000, 0.5040030000, 0.5200940000, 0.5539060000, 0.6150150000, 0.7515320000, 1.0862000000", \
                        "0.7812230000, 0.7904040000, 0.8112780000, 0.8529910000, 0.9207760000, 1.0569800000, 1.3913700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0555134000, 0.0599009000, 0.0710217000, 0.0947651000, 0.1535570000, 0.3201100000, 0.7554730000", \
                        "0.0555036000, 0.0598655000, 0.0710977000, 0.0947864000, 0.1535520000, 0.3200990000, 0.7558730000", \
                        "0.0555445000, 0.0599104000, 0.0710753000, 0.0947855000, 0.1535990000, 0.3200630000, 0.7554200000", \
                        "0.0554959000, 0.0599244000, 0.0711369000, 0.0947989000, 0.1539370000, 0.3199200000, 0.7551900000", \
                        "0.0554419000, 0.0598943000, 0.0710567000, 0.0947604000, 0.1552780000, 0.3191250000, 0.7544100000", \
                        "0.0631975000, 0.0672723000, 0.0774925000, 0.0987276000, 0.1599520000, 0.3166540000, 0.7534180000", \
                        "0.0900142000, 0.0947007000, 0.1050630000, 0.1266330000, 0.1757890000, 0.3154880000, 0.7534060000");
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
                    values("0.0261903330, 0.0249703668, 0.0216042120, 0.0123898212, -0.0121961610, -0.0773437410, -0.2497935870", \
                        "0.0261828990, 0.0249667128, 0.0216005580, 0.0123937272, -0.0121983750, -0.0773529750, -0.2498013810", \
                        "0.0261849150, 0.0249692688, 0.0216043740, 0.0123988032, -0.0121952790, -0.0773545590, -0.2498002650", \
                        "0.0261357570, 0.0249213708, 0.0215548560, 0.0123420852, -0.0122507370, -0.0774094770, -0.2498528430", \
                        "0.0260653320, 0.0248475258, 0.0214783110, 0.0122664402, -0.0123290820, -0.0774847620, -0.2499293880", \
                        "0.0259943490, 0.0247769028, 0.0214118280, 0.0121934772, -0.0123952050, -0.0775598850, -0.2499982110", \
                        "0.0259138800, 0.0246937338, 0.0213236190, 0.0121104882, -0.0124949340, -0.0776713140, -0.2501262000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0253230930, 0.0267169068, 0.0303588720, 0.0398374812, 0.0645255990, 0.1296047790, 0.3014904330", \
                        "0.0253154790, 0.0267109128, 0.0303481980, 0.0398295072, 0.0645149250, 0.1295986050, 0.3014770590", \
                        "0.0253160550, 0.0267075288, 0.0303480540, 0.0398295432, 0.0645115410, 0.1295984610, 0.3014733150", \
                        "0.0253306170, 0.0267265908, 0.0303624360, 0.0398446452, 0.0645239430, 0.1296202230, 0.3015130770", \
                        "0.0254081520, 0.0268003458, 0.0304399710, 0.0399198402, 0.0646088580, 0.1297267380, 0.3016465920", \
                        "0.0255168090, 0.0269106228, 0.0305461080, 0.0399746772, 0.0647299350, 0.1298987550, 0.3019032090", \
                        "0.0256604400, 0.0270506538, 0.0306866790, 0.0401262282, 0.0647029260, 0.1300906260, 0.3023074800");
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
                    values("0.0361489590, 0.0375442578, 0.0411924330, 0.0506762622, 0.0753931800, 0.1405483200, 0.3125280240", \
                        "0.0360216585, 0.0374200623, 0.0410712075, 0.0505498167, 0.0752713245, 0.1404378495, 0.3124076535", \
                        "0.0358628940, 0.0372612078, 0.0409101930, 0.0503921322, 0.0751129650, 0.1402839000, 0.3122591040", \
                        "0.0357313410, 0.0371277648, 0.0407765700, 0.0502557192, 0.0749792520, 0.1401505920, 0.3121388460", \
                        "0.0356194890, 0.0370167228, 0.0406585530, 0.0501344622, 0.0748630800, 0.1400435100, 0.3120497640", \
                        "0.0354711240, 0.0368575578, 0.0404862930, 0.0499327722, 0.0747072900, 0.1399260150, 0.3119754690", \
                        "0.0359376660, 0.0373081698, 0.0409118850, 0.0503742042, 0.0749717820, 0.1403923770, 0.3125786310");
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
                        "0.5655760000, 0.5728400000, 0.5883440000, 0.6216950000, 0.7017430000, 0.9101420000, 1.4613600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.4410970000, 0.4525470000, 0.4814860000, 0.5560050000, 0.7501660000, 1.2616000000, 2.6134300000", \
                        "0.4457670000, 0.4571630000, 0.4861420000, 0.5606250000, 0.7547960000, 1.2662200000, 2.6180500000", \
                        "0.4567500000, 0.4681510000, 0.4971220000, 0.5716160000, 0.7657630000, 1.2772100000, 2.6290200000", \
                        "0.4819480000, 0.4933870000, 0.5223170000, 0.5967980000, 0.7909470000, 1.3024400000, 2.6542700000", \
                        "0.5259670000, 0.5373940000, 0.5663360000, 0.6408360000, 0.8349330000, 1.3464600000, 2.6982700000", \
                        "0.5834850000, 0.5949410000, 0.6238330000, 0.6983210000, 0.8925670000, 1.4040300000, 2.7558200000", \
                        "0.6445390000, 0.6559670000, 0.6849060000, 0.7594290000, 0.9535950000, 1.4650400000, 2.8168400000");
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
                        "0.0194385000, 0.0252975000, 0.0399180000, 0.0772129000, 0.1794290000, 0.4570110000, 1.1947100000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0310874000, 0.0450494000, 0.0839974000, 0.1889690000, 0.4679000000, 1.2059400000, 3.1563100000", \
                        "0.0311023000, 0.0450740000, 0.0839974000, 0.1889950000, 0.4678980000, 1.2059400000, 3.1563900000", \
                        "0.0311022000, 0.0450782000, 0.0839989000, 0.1889970000, 0.4679020000, 1.2059300000, 3.1564000000", \
                        "0.0310907000, 0.0450442000, 0.0840038000, 0.1890120000, 0.4678980000, 1.2059400000, 3.1563000000", \
                        "0.0310873000, 0.0450741000, 0.0839979000, 0.1889510000, 0.4678940000, 1.2059400000, 3.1563500000", \
                        "0.0311024000, 0.0451044000, 0.0839991000, 0.1890380000, 0.4678980000, 1.2055500000, 3.1564700000", \
                        "0.0311003000, 0.0451026000, 0.0839978000, 0.1890150000, 0.4679020000, 1.2058800000, 3.1563900000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.2532850000, 0.2650010000, 0.2944050000, 0.3695920000, 0.5635220000, 1.0739200000, 2.4229700000", \
                        "0.2580750000, 0.2698560000, 0.2992680000, 0.3744390000, 0.5683520000, 1.0787900000, 2.4278500000", \
                        "0.2708490000, 0.2826040000, 0.3120020000, 0.3872020000, 0.5811140000, 1.0915700000, 2.4406200000", \
                        "0.3025020000, 0.3142470000, 0.3436530000, 0.4188290000, 0.6127510000, 1.1232100000, 2.4722900000", \
                        "0.3778410000, 0.3895840000, 0.4189950000, 0.4941570000, 0.6881200000, 1.1984700000, 2.5476200000", \
                        "0.5451560000, 0.5569800000, 0.5864370000, 0.6615240000, 0.8555380000, 1.3660700000, 2.7151900000", \
                        "0.8368320000, 0.8491910000, 0.8786420000, 0.9540830000, 1.1482600000, 1.6589700000, 3.0080200000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0324202000, 0.0464860000, 0.0856077000, 0.1903810000, 0.4677870000, 1.2035800000, 3.1504600000", \
                        "0.0324245000, 0.0464939000, 0.0856138000, 0.1903090000, 0.4677890000, 1.2035900000, 3.1504600000", \
                        "0.0324265000, 0.0464941000, 0.0855730000, 0.1904250000, 0.4677870000, 1.2035800000, 3.1502400000", \
                        "0.0324472000, 0.0464998000, 0.0855650000, 0.1903530000, 0.4676820000, 1.2035800000, 3.1501500000", \
                        "0.0324290000, 0.0464944000, 0.0855868000, 0.1903780000, 0.4677070000, 1.2035900000, 3.1503000000", \
                        "0.0330133000, 0.0469533000, 0.0859418000, 0.1904450000, 0.4676850000, 1.2035400000, 3.1504500000", \
                        "0.0363434000, 0.0493242000, 0.0868102000, 0.1909610000, 0.4677180000, 1.2035500000, 3.1504600000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0030014778;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0029510778;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0040751460, 0.0040677165, 0.0040637160, 0.0040620240, 0.0040624560, 0.0040652010, 0.0040713390");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0040506840, -0.0040483350, -0.0040444425, -0.0040431420, -0.0040419990, -0.0040404780, -0.0040373370");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030518778;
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
