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
            value : 0.0163621800;
            when : "!RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0140773320;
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
            value : 0.0165477960;
            when : "RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0179956800;
            when : "RESET_B&!CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0142600860;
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
            value : 0.0124171740;
            when : "RESET_B&CLK&D&!Q&Q_N";
        }
        area : 2.5024000000;
        cell_leakage_power : 0.0154031670;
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
            capacitance : 0.0018596389;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018595111;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0209697300, 0.0208371600, 0.0206513100, 0.0204579900, 0.0203143500, 0.0204197400, 0.0211269600");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0158350230, 0.0157693860, 0.0156405330, 0.0154036260, 0.0151881390, 0.0152154180, 0.0158901840");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018597667;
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
            capacitance : 0.0015810861;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015761111;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0101286270, 0.0100825380, 0.0100220265, 0.0099606870, 0.0099117090, 0.0098859060, 0.0099996570");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0064226475, 0.0063931275, 0.0063604845, 0.0063106020, 0.0062506620, 0.0062181315, 0.0063306855");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015860611;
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
                    values("0.0236981970, 0.0224439462, 0.0191152044, 0.0101910258, -0.0137068110, -0.0768646890, -0.2428398630", \
                        "0.0236903940, 0.0224352432, 0.0191041614, 0.0101823228, -0.0137203740, -0.0768726720, -0.2428570260", \
                        "0.0236903670, 0.0224334162, 0.0191021544, 0.0101795958, -0.0137234610, -0.0768798990, -0.2428687530", \
                        "0.0237029940, 0.0224487432, 0.0191180214, 0.0101949228, -0.0137106540, -0.0768676320, -0.2428482060", \
                        "0.0237815010, 0.0225270702, 0.0191943684, 0.0102689298, -0.0136285470, -0.0767837250, -0.2427615990", \
                        "0.0238904820, 0.0226364112, 0.0193033494, 0.0103807908, -0.0135186660, -0.0766688040, -0.2426437980", \
                        "0.0240341760, 0.0227763252, 0.0194474034, 0.0105198048, -0.0133720920, -0.0765179100, -0.2424882240");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0277424370, 0.0290996262, 0.0326618244, 0.0419831658, 0.0663427890, 0.1302407910, 0.2984665770", \
                        "0.0277349940, 0.0290957832, 0.0326563614, 0.0419863428, 0.0663425460, 0.1302272280, 0.2984602140", \
                        "0.0277364070, 0.0291007962, 0.0326588544, 0.0419922558, 0.0663426990, 0.1302264810, 0.2984576670", \
                        "0.0276883740, 0.0290446632, 0.0326086614, 0.0419314428, 0.0662899860, 0.1301699880, 0.2984065740", \
                        "0.0276200010, 0.0289766502, 0.0325345284, 0.0418562298, 0.0662108130, 0.1300920750, 0.2983250610", \
                        "0.0275457420, 0.0289054512, 0.0324635094, 0.0417717108, 0.0661300740, 0.1300035960, 0.2982473820", \
                        "0.0274667760, 0.0288182052, 0.0323746434, 0.0416828448, 0.0660293280, 0.1298850300, 0.2981288160");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0345097890, 0.0332455482, 0.0298992114, 0.0209893878, -0.0028119690, -0.0658174770, -0.2316639960", \
                        "0.0343856295, 0.0331230987, 0.0297782019, 0.0208681533, -0.0029277585, -0.0659322765, -0.2317769055", \
                        "0.0342274050, 0.0329601492, 0.0296170074, 0.0207102888, -0.0030833280, -0.0660846510, -0.2319367500", \
                        "0.0340933860, 0.0328236102, 0.0294744384, 0.0205629498, -0.0032186970, -0.0662137200, -0.2320622640", \
                        "0.0339745590, 0.0326983482, 0.0293299164, 0.0204095628, -0.0033375240, -0.0662880420, -0.2321218260", \
                        "0.0338206635, 0.0325212327, 0.0291328209, 0.0201905523, -0.0035297145, -0.0664038225, -0.2321930565", \
                        "0.0342715860, 0.0329469552, 0.0295023384, 0.0204870348, -0.0032903820, -0.0661481550, -0.2318838840");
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
                    values("0.3982210000, 0.4041240000, 0.4176880000, 0.4465270000, 0.5063060000, 0.6400110000, 0.9755910000", \
                        "0.4028860000, 0.4087760000, 0.4223440000, 0.4511810000, 0.5109490000, 0.6446370000, 0.9802260000", \
                        "0.4138700000, 0.4197580000, 0.4333280000, 0.4621480000, 0.5219170000, 0.6556230000, 0.9911930000", \
                        "0.4390860000, 0.4449760000, 0.4585190000, 0.4873480000, 0.5471450000, 0.6808530000, 1.0164500000", \
                        "0.4830840000, 0.4889530000, 0.5025390000, 0.5313790000, 0.5911780000, 0.7248810000, 1.0604800000", \
                        "0.5405890000, 0.5464940000, 0.5600420000, 0.5889010000, 0.6487080000, 0.7824140000, 1.1180100000", \
                        "0.6016620000, 0.6075640000, 0.6211170000, 0.6499800000, 0.7097770000, 0.8435140000, 1.1791400000");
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
                    values("0.0489408000, 0.0528243000, 0.0625496000, 0.0868923000, 0.1477590000, 0.3097710000, 0.7547380000", \
                        "0.0489289000, 0.0528239000, 0.0625636000, 0.0869176000, 0.1477600000, 0.3097790000, 0.7547120000", \
                        "0.0489281000, 0.0528301000, 0.0625295000, 0.0868981000, 0.1477590000, 0.3097880000, 0.7546470000", \
                        "0.0489131000, 0.0528257000, 0.0626002000, 0.0869094000, 0.1477570000, 0.3097700000, 0.7547480000", \
                        "0.0489312000, 0.0528294000, 0.0625656000, 0.0869071000, 0.1477590000, 0.3097750000, 0.7546920000", \
                        "0.0489202000, 0.0528339000, 0.0625741000, 0.0868704000, 0.1477600000, 0.3097890000, 0.7549170000", \
                        "0.0489276000, 0.0528327000, 0.0625550000, 0.0868985000, 0.1477500000, 0.3097680000, 0.7546040000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0676842000, 0.0767298000, 0.1007410000, 0.1664970000, 0.3450480000, 0.8195720000, 2.0652800000", \
                        "0.0676763000, 0.0767296000, 0.1007130000, 0.1665510000, 0.3450920000, 0.8191320000, 2.0648800000", \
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
                    values("0.2069320000, 0.2135380000, 0.2287060000, 0.2613770000, 0.3223860000, 0.4580030000, 0.7942600000", \
                        "0.2117950000, 0.2183840000, 0.2335900000, 0.2662380000, 0.3272590000, 0.4629130000, 0.7991510000", \
                        "0.2245300000, 0.2311030000, 0.2462970000, 0.2789700000, 0.3399910000, 0.4756480000, 0.8118680000", \
                        "0.2561730000, 0.2627470000, 0.2778950000, 0.3105110000, 0.3715430000, 0.5073730000, 0.8433840000", \
                        "0.3315280000, 0.3380260000, 0.3531370000, 0.3856940000, 0.4468040000, 0.5830890000, 0.9185120000", \
                        "0.4969670000, 0.5040030000, 0.5200930000, 0.5539060000, 0.6150140000, 0.7515320000, 1.0862000000", \
                        "0.7812230000, 0.7904040000, 0.8112770000, 0.8529910000, 0.9207760000, 1.0569800000, 1.3913600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0555188000, 0.0598632000, 0.0710145000, 0.0947785000, 0.1535580000, 0.3200980000, 0.7554730000", \
                        "0.0555064000, 0.0598636000, 0.0710894000, 0.0947864000, 0.1535520000, 0.3200840000, 0.7558750000", \
                        "0.0555411000, 0.0599022000, 0.0711096000, 0.0947855000, 0.1535910000, 0.3200720000, 0.7554200000", \
                        "0.0554966000, 0.0599387000, 0.0711367000, 0.0947929000, 0.1539370000, 0.3199200000, 0.7553470000", \
                        "0.0555046000, 0.0598849000, 0.0710733000, 0.0947595000, 0.1552780000, 0.3191250000, 0.7544100000", \
                        "0.0632067000, 0.0672731000, 0.0774901000, 0.0987377000, 0.1599520000, 0.3166540000, 0.7534160000", \
                        "0.0900503000, 0.0947024000, 0.1050760000, 0.1266330000, 0.1757890000, 0.3154870000, 0.7530120000");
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
                    values("0.0261911970, 0.0249712308, 0.0216050760, 0.0123906852, -0.0121952970, -0.0773428770, -0.2497927230", \
                        "0.0261835740, 0.0249673878, 0.0216012330, 0.0123944022, -0.0121977000, -0.0773523000, -0.2498007060", \
                        "0.0261849870, 0.0249693408, 0.0216044460, 0.0123988752, -0.0121952070, -0.0773544870, -0.2498001930", \
                        "0.0261353340, 0.0249205878, 0.0215540730, 0.0123413022, -0.0122515200, -0.0774102600, -0.2498536260", \
                        "0.0260655210, 0.0248477148, 0.0214785000, 0.0122666292, -0.0123288930, -0.0774845730, -0.2499291990", \
                        "0.0259950420, 0.0247775958, 0.0214125210, 0.0121941702, -0.0123945120, -0.0775591920, -0.2499975180", \
                        "0.0259137360, 0.0246935898, 0.0213234750, 0.0121103442, -0.0124950780, -0.0776714580, -0.2501263440");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0253239570, 0.0267199308, 0.0303608160, 0.0398383452, 0.0645259230, 0.1296056430, 0.3014912970", \
                        "0.0253161540, 0.0267117678, 0.0303486930, 0.0398303622, 0.0645087600, 0.1296010800, 0.3014777340", \
                        "0.0253163070, 0.0267097608, 0.0303481260, 0.0398296152, 0.0645128730, 0.1295967330, 0.3014769870", \
                        "0.0253291140, 0.0267254478, 0.0303618330, 0.0398438622, 0.0645226200, 0.1296194400, 0.3015122940", \
                        "0.0254083410, 0.0268035948, 0.0304401600, 0.0399200292, 0.0646050870, 0.1297251270, 0.3016467810", \
                        "0.0255175020, 0.0269113158, 0.0305491410, 0.0399883302, 0.0647286480, 0.1298994480, 0.3019039020", \
                        "0.0256599360, 0.0270533898, 0.0306899550, 0.0401266242, 0.0647027820, 0.1300904820, 0.3023091360");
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
                    values("0.0361446390, 0.0375429978, 0.0411898680, 0.0506732022, 0.0753929550, 0.1405514700, 0.3125248740", \
                        "0.0360209745, 0.0374200533, 0.0410679585, 0.0505493577, 0.0752711805, 0.1404347355, 0.3124085895", \
                        "0.0358638750, 0.0372597138, 0.0409087890, 0.0503912232, 0.0751118760, 0.1402822260, 0.3122574300", \
                        "0.0357324210, 0.0371288448, 0.0407751750, 0.0502544142, 0.0749787570, 0.1401506370, 0.3121370910", \
                        "0.0356199390, 0.0370164528, 0.0406592280, 0.0501358122, 0.0748631250, 0.1400440500, 0.3120489540", \
                        "0.0354705885, 0.0368575623, 0.0404892225, 0.0499307067, 0.0747084195, 0.1399268295, 0.3119744835", \
                        "0.0359362710, 0.0373093398, 0.0409126950, 0.0503742042, 0.0749729970, 0.1403932770, 0.3125799810");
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
                    values("0.4410970000, 0.4525480000, 0.4815040000, 0.5559910000, 0.7501570000, 1.2616000000, 2.6134300000", \
                        "0.4457670000, 0.4571980000, 0.4861400000, 0.5606410000, 0.7547510000, 1.2662100000, 2.6180500000", \
                        "0.4567500000, 0.4681830000, 0.4971230000, 0.5716160000, 0.7657770000, 1.2771900000, 2.6290200000", \
                        "0.4819640000, 0.4934000000, 0.5223180000, 0.5967980000, 0.7909490000, 1.3024300000, 2.6542700000", \
                        "0.5259670000, 0.5373780000, 0.5663360000, 0.6408360000, 0.8349620000, 1.3464400000, 2.6982700000", \
                        "0.5834840000, 0.5949410000, 0.6238410000, 0.6984060000, 0.8925780000, 1.4040300000, 2.7558200000", \
                        "0.6445380000, 0.6559870000, 0.6849040000, 0.7594290000, 0.9535950000, 1.4650500000, 2.8168500000");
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
                    values("0.0310866000, 0.0450708000, 0.0839968000, 0.1890120000, 0.4678980000, 1.2059400000, 3.1563100000", \
                        "0.0311023000, 0.0450889000, 0.0839975000, 0.1889670000, 0.4678980000, 1.2058700000, 3.1563400000", \
                        "0.0311022000, 0.0450776000, 0.0839990000, 0.1889970000, 0.4679000000, 1.2058600000, 3.1563900000", \
                        "0.0310907000, 0.0450707000, 0.0840037000, 0.1890120000, 0.4678980000, 1.2059400000, 3.1563000000", \
                        "0.0310873000, 0.0450786000, 0.0839979000, 0.1889520000, 0.4678990000, 1.2058600000, 3.1563600000", \
                        "0.0311021000, 0.0451041000, 0.0840001000, 0.1889430000, 0.4679020000, 1.2055500000, 3.1564700000", \
                        "0.0310972000, 0.0450835000, 0.0839982000, 0.1889630000, 0.4679020000, 1.2058800000, 3.1564000000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.2532860000, 0.2650090000, 0.2944040000, 0.3695920000, 0.5634650000, 1.0739500000, 2.4229800000", \
                        "0.2580720000, 0.2698610000, 0.2992710000, 0.3744600000, 0.5683430000, 1.0788100000, 2.4278500000", \
                        "0.2708860000, 0.2825940000, 0.3120080000, 0.3872020000, 0.5811100000, 1.0915600000, 2.4406200000", \
                        "0.3025260000, 0.3143010000, 0.3436630000, 0.4188100000, 0.6127640000, 1.1231500000, 2.4722400000", \
                        "0.3778410000, 0.3895910000, 0.4190060000, 0.4941760000, 0.6881250000, 1.1985000000, 2.5476200000", \
                        "0.5451400000, 0.5569800000, 0.5864470000, 0.6615240000, 0.8555320000, 1.3660700000, 2.7151700000", \
                        "0.8368320000, 0.8491910000, 0.8786410000, 0.9540830000, 1.1482900000, 1.6589700000, 3.0081200000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0324496000, 0.0464987000, 0.0856034000, 0.1903460000, 0.4677880000, 1.2035800000, 3.1502300000", \
                        "0.0324187000, 0.0464968000, 0.0855956000, 0.1903750000, 0.4677890000, 1.2035800000, 3.1504600000", \
                        "0.0324114000, 0.0464940000, 0.0855704000, 0.1904250000, 0.4677810000, 1.2035800000, 3.1502400000", \
                        "0.0324106000, 0.0465319000, 0.0855650000, 0.1903530000, 0.4676800000, 1.2035200000, 3.1503400000", \
                        "0.0323960000, 0.0464892000, 0.0855864000, 0.1903780000, 0.4677090000, 1.2035900000, 3.1503000000", \
                        "0.0330165000, 0.0469526000, 0.0859417000, 0.1904450000, 0.4676850000, 1.2035400000, 3.1504500000", \
                        "0.0363318000, 0.0493273000, 0.0867909000, 0.1909610000, 0.4677180000, 1.2035500000, 3.1504000000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0030015528;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0029512833;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0040773960, 0.0040685805, 0.0040640400, 0.0040624290, 0.0040628160, 0.0040652865, 0.0040713390");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0040527360, -0.0040481235, -0.0040447080, -0.0040427865, -0.0040419360, -0.0040402170, -0.0040374270");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030518222;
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
