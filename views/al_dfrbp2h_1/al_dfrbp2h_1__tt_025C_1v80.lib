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
            value : 0.0163563120;
            when : "!RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0140745960;
            when : "!RESET_B&!CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0121301100;
            when : "!RESET_B&CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0121747860;
            when : "!RESET_B&CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0203916600;
            when : "RESET_B&!CLK&!D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0165418380;
            when : "RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0179842320;
            when : "RESET_B&!CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0142493940;
            when : "RESET_B&!CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0180408600;
            when : "RESET_B&CLK&!D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0123603480;
            when : "RESET_B&CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0180412200;
            when : "RESET_B&CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0124082640;
            when : "RESET_B&CLK&D&!Q&Q_N";
        }
        area : 2.5024000000;
        cell_leakage_power : 0.0153961350;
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
            capacitance : 0.0018595389;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018594667;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0209705400, 0.0208372500, 0.0206514900, 0.0204578100, 0.0203142600, 0.0204210900, 0.0211284900");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0158362380, 0.0157700520, 0.0156410190, 0.0154032210, 0.0151887150, 0.0152148960, 0.0158851080");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018596111;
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
            fall_capacitance : 0.0015759833;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0101291715, 0.0100819665, 0.0100215225, 0.0099605115, 0.0099112050, 0.0098885295, 0.0100030815");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0064226475, 0.0063934920, 0.0063605430, 0.0063105525, 0.0062509455, 0.0062183745, 0.0063313470");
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
                    values("0.0237020220, 0.0224490312, 0.0191192094, 0.0101865708, -0.0137130660, -0.0768642840, -0.2428482780", \
                        "0.0236998080, 0.0224466372, 0.0191164554, 0.0101852568, -0.0137147400, -0.0768655980, -0.2428531920", \
                        "0.0236943810, 0.0224404902, 0.0191103084, 0.0101780298, -0.0137225070, -0.0768717450, -0.2428575390", \
                        "0.0237039390, 0.0224502282, 0.0191169864, 0.0101863278, -0.0137136690, -0.0768639870, -0.2428460010", \
                        "0.0237668850, 0.0225140742, 0.0191826324, 0.0102503538, -0.0136496430, -0.0768035610, -0.2427798150", \
                        "0.0238685040, 0.0226149732, 0.0192826314, 0.0103490928, -0.0135492840, -0.0767066220, -0.2426816160", \
                        "0.0240180120, 0.0227646612, 0.0194315994, 0.0104969808, -0.0134003160, -0.0765659340, -0.2425537080");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0277444620, 0.0291021912, 0.0326638494, 0.0419943708, 0.0663813540, 0.1303331760, 0.2985337620", \
                        "0.0277469280, 0.0291046572, 0.0326670354, 0.0419946768, 0.0663841800, 0.1303345620, 0.2985333480", \
                        "0.0277472610, 0.0291049902, 0.0326668284, 0.0419944698, 0.0663803730, 0.1303303950, 0.2985327810", \
                        "0.0276916590, 0.0290488482, 0.0326110464, 0.0419394078, 0.0663242310, 0.1302729930, 0.2984735790", \
                        "0.0276017850, 0.0289611342, 0.0325204524, 0.0418470138, 0.0662289570, 0.1301760990, 0.2983730850", \
                        "0.0275199840, 0.0288755532, 0.0324323514, 0.0417571128, 0.0661361760, 0.1300779180, 0.2982731040", \
                        "0.0274302720, 0.0287854812, 0.0323390394, 0.0416542608, 0.0660317040, 0.1299675060, 0.2981554920");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0274074030, 0.0261527922, 0.0228271104, 0.0139290318, -0.0098428050, -0.0728221230, -0.2386518570", \
                        "0.0272904435, 0.0260354727, 0.0227099709, 0.0138153123, -0.0099549045, -0.0729358425, -0.2387689965", \
                        "0.0271499130, 0.0258956622, 0.0225703404, 0.0136756818, -0.0100918350, -0.0730736730, -0.2389120470", \
                        "0.0270259740, 0.0257654232, 0.0224329014, 0.0135369828, -0.0102222540, -0.0731976120, -0.2390385060", \
                        "0.0268657020, 0.0255956112, 0.0222438294, 0.0133335108, -0.0103992660, -0.0733377240, -0.2391604380", \
                        "0.0266611005, 0.0253676097, 0.0219803679, 0.0130309893, -0.0106825275, -0.0735471855, -0.2393227395", \
                        "0.0270423270, 0.0257193162, 0.0222703344, 0.0132422958, -0.0105250410, -0.0733607190, -0.2390723730");
                }
                related_pin : "RESET_B";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            max_capacitance : 0.1192073410;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.3981350000, 0.4040290000, 0.4175920000, 0.4464330000, 0.5061830000, 0.6398460000, 0.9754440000", \
                        "0.4028200000, 0.4087200000, 0.4222720000, 0.4511220000, 0.5108600000, 0.6445480000, 0.9801350000", \
                        "0.4137870000, 0.4197010000, 0.4332520000, 0.4620900000, 0.5218460000, 0.6555190000, 0.9911170000", \
                        "0.4389880000, 0.4448850000, 0.4584450000, 0.4872870000, 0.5470420000, 0.6807130000, 1.0163200000", \
                        "0.4828470000, 0.4887530000, 0.5023170000, 0.5311580000, 0.5909130000, 0.7245940000, 1.0602100000", \
                        "0.5403900000, 0.5462900000, 0.5598630000, 0.5887070000, 0.6484680000, 0.7821630000, 1.1178000000", \
                        "0.6020400000, 0.6079460000, 0.6215140000, 0.6503610000, 0.7101400000, 0.8438210000, 1.1795000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.3294480000, 0.3374090000, 0.3574480000, 0.4075810000, 0.5354420000, 0.8679710000, 1.7401000000", \
                        "0.3341310000, 0.3420880000, 0.3621150000, 0.4122440000, 0.5401230000, 0.8726510000, 1.7447700000", \
                        "0.3450090000, 0.3529760000, 0.3729920000, 0.4231260000, 0.5509920000, 0.8835040000, 1.7556500000", \
                        "0.3695710000, 0.3775400000, 0.3975700000, 0.4476960000, 0.5755550000, 0.9080740000, 1.7802000000", \
                        "0.4138900000, 0.4218650000, 0.4418890000, 0.4919980000, 0.6198530000, 0.9523550000, 1.8244800000", \
                        "0.4737550000, 0.4817250000, 0.5017480000, 0.5518820000, 0.6797440000, 1.0122300000, 1.8843400000", \
                        "0.5409530000, 0.5489170000, 0.5689500000, 0.6190630000, 0.7469600000, 1.0794700000, 1.9515700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0488000000, 0.0526822000, 0.0624967000, 0.0867446000, 0.1474640000, 0.3096170000, 0.7545010000", \
                        "0.0487976000, 0.0526724000, 0.0624897000, 0.0867678000, 0.1474640000, 0.3096140000, 0.7545810000", \
                        "0.0488039000, 0.0526665000, 0.0624924000, 0.0867460000, 0.1474610000, 0.3096230000, 0.7545860000", \
                        "0.0488096000, 0.0526846000, 0.0625061000, 0.0867550000, 0.1474600000, 0.3096230000, 0.7545860000", \
                        "0.0488039000, 0.0526813000, 0.0625101000, 0.0867425000, 0.1474590000, 0.3096130000, 0.7544930000", \
                        "0.0488226000, 0.0527013000, 0.0625148000, 0.0867000000, 0.1474840000, 0.3096230000, 0.7545740000", \
                        "0.0488253000, 0.0526899000, 0.0624844000, 0.0867361000, 0.1474510000, 0.3096150000, 0.7545770000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0676557000, 0.0766784000, 0.1006850000, 0.1664950000, 0.3448260000, 0.8179680000, 2.0643300000", \
                        "0.0676576000, 0.0766872000, 0.1006840000, 0.1664950000, 0.3448260000, 0.8179760000, 2.0643300000", \
                        "0.0676580000, 0.0766935000, 0.1006820000, 0.1664950000, 0.3449040000, 0.8179730000, 2.0643400000", \
                        "0.0676569000, 0.0766925000, 0.1006760000, 0.1664950000, 0.3448260000, 0.8179760000, 2.0643400000", \
                        "0.0676613000, 0.0766927000, 0.1006740000, 0.1665100000, 0.3448270000, 0.8179730000, 2.0643300000", \
                        "0.0676689000, 0.0767022000, 0.1006920000, 0.1665130000, 0.3448270000, 0.8179770000, 2.0643300000", \
                        "0.0677016000, 0.0767368000, 0.1007070000, 0.1665070000, 0.3448440000, 0.8179620000, 2.0643300000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.2069610000, 0.2135440000, 0.2287380000, 0.2614040000, 0.3223490000, 0.4520780000, 0.7867600000", \
                        "0.2118640000, 0.2184460000, 0.2336520000, 0.2663350000, 0.3272870000, 0.4570160000, 0.7916980000", \
                        "0.2246420000, 0.2312150000, 0.2464100000, 0.2790850000, 0.3400560000, 0.4697920000, 0.8044710000", \
                        "0.2562860000, 0.2628440000, 0.2779930000, 0.3106720000, 0.3716500000, 0.5013840000, 0.8360630000", \
                        "0.3316320000, 0.3381500000, 0.3532540000, 0.3858710000, 0.4468620000, 0.5766470000, 0.9113540000", \
                        "0.4971720000, 0.5041980000, 0.5202770000, 0.5541390000, 0.6151680000, 0.7449360000, 1.0796400000", \
                        "0.7817240000, 0.7909130000, 0.8117910000, 0.8535750000, 0.9175600000, 1.0475400000, 1.3821600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0554075000, 0.0597982000, 0.0709225000, 0.0946384000, 0.1476050000, 0.3037680000, 0.7521700000", \
                        "0.0554028000, 0.0598031000, 0.0709328000, 0.0946310000, 0.1476220000, 0.3037680000, 0.7522330000", \
                        "0.0554187000, 0.0598194000, 0.0709223000, 0.0946418000, 0.1476370000, 0.3037590000, 0.7522370000", \
                        "0.0554107000, 0.0598109000, 0.0709483000, 0.0946485000, 0.1476300000, 0.3037590000, 0.7521750000", \
                        "0.0553381000, 0.0597903000, 0.0709628000, 0.0946470000, 0.1475170000, 0.3037230000, 0.7522170000", \
                        "0.0629826000, 0.0670460000, 0.0773359000, 0.0985225000, 0.1484540000, 0.3037160000, 0.7522310000", \
                        "0.0897090000, 0.0944931000, 0.1047620000, 0.1200500000, 0.1578890000, 0.3056970000, 0.7526680000");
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
                    values("0.0261912420, 0.0249691158, 0.0215990010, 0.0123986502, -0.0121878720, -0.0773413920, -0.2497768380", \
                        "0.0261937080, 0.0249712218, 0.0216012870, 0.0123989562, -0.0121850460, -0.0773378460, -0.2497752720", \
                        "0.0261938610, 0.0249713748, 0.0216007200, 0.0123987492, -0.0121886730, -0.0773409330, -0.2497769190", \
                        "0.0261382590, 0.0249159528, 0.0215458380, 0.0123440472, -0.0122448150, -0.0773974350, -0.2498346810", \
                        "0.0260487450, 0.0248278788, 0.0214556040, 0.0122514732, -0.0123400890, -0.0774943290, -0.2499339150", \
                        "0.0259667640, 0.0247428378, 0.0213689430, 0.0121640922, -0.0124292700, -0.0775862100, -0.2500272360", \
                        "0.0258772320, 0.0246531258, 0.0212767110, 0.0120646602, -0.0125380620, -0.0777043620, -0.2501486280");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0253297620, 0.0267311358, 0.0303770610, 0.0398425302, 0.0646368480, 0.1297430280, 0.3015026820", \
                        "0.0253277280, 0.0267282018, 0.0303743070, 0.0398401362, 0.0646358940, 0.1297444140, 0.3015022680", \
                        "0.0253223010, 0.0267227748, 0.0303683400, 0.0398345292, 0.0646293870, 0.1297420470, 0.3015035010", \
                        "0.0253316790, 0.0267323328, 0.0303762780, 0.0398417472, 0.0646409250, 0.1297602450, 0.3015342990", \
                        "0.0253949850, 0.0267956388, 0.0304417440, 0.0399068532, 0.0647080110, 0.1298523510, 0.3016552050", \
                        "0.0254971440, 0.0268970778, 0.0305430030, 0.0400068522, 0.0648157500, 0.1300115700, 0.3019008240", \
                        "0.0256459320, 0.0270464058, 0.0306894510, 0.0401507802, 0.0649609380, 0.1302179580, 0.3023088120");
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
                    values("0.0290356830, 0.0304357968, 0.0340862220, 0.0435666312, 0.0684010890, 0.1335933090, 0.3054645630", \
                        "0.0289190835, 0.0303182973, 0.0339685425, 0.0434473317, 0.0682830495, 0.1334763495, 0.3053476035", \
                        "0.0287796330, 0.0301801068, 0.0338307120, 0.0433093212, 0.0681432390, 0.1333381590, 0.3052148130", \
                        "0.0286573140, 0.0300561678, 0.0337056930, 0.0431828622, 0.0680158800, 0.1332228600, 0.3051013140", \
                        "0.0285047820, 0.0299038158, 0.0335542410, 0.0430317702, 0.0678642480, 0.1330771680, 0.3049754220", \
                        "0.0283115205, 0.0297029943, 0.0333411795, 0.0428079087, 0.0676493865, 0.1328999265, 0.3048485805", \
                        "0.0287066070, 0.0300858408, 0.0336986460, 0.0431628552, 0.0680014530, 0.1333198530, 0.3054143070");
                }
            }
            max_capacitance : 0.0808286567;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.3543790000, 0.3616280000, 0.3770560000, 0.4104260000, 0.4904400000, 0.6988710000, 1.2500200000", \
                        "0.3590510000, 0.3662970000, 0.3817210000, 0.4150880000, 0.4951220000, 0.7035540000, 1.2547000000", \
                        "0.3699270000, 0.3771810000, 0.3925990000, 0.4259720000, 0.5059880000, 0.7144150000, 1.2655800000", \
                        "0.3945060000, 0.4017440000, 0.4171810000, 0.4505440000, 0.5305540000, 0.7389920000, 1.2901400000", \
                        "0.4388050000, 0.4460690000, 0.4615000000, 0.4948510000, 0.5748570000, 0.7832890000, 1.3344300000", \
                        "0.4986760000, 0.5059310000, 0.5213690000, 0.5547350000, 0.6347440000, 0.8431670000, 1.3943000000", \
                        "0.5658930000, 0.5731260000, 0.5885700000, 0.6219310000, 0.7019620000, 0.9103840000, 1.4615200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.4408720000, 0.4523770000, 0.4813390000, 0.5558120000, 0.7499790000, 1.2613300000, 2.6130600000", \
                        "0.4455580000, 0.4570690000, 0.4860180000, 0.5605000000, 0.7546570000, 1.2660300000, 2.6177400000", \
                        "0.4565250000, 0.4680500000, 0.4969990000, 0.5714710000, 0.7656410000, 1.2770000000, 2.6287100000", \
                        "0.4817300000, 0.4932290000, 0.5221880000, 0.5966600000, 0.7908370000, 1.3021800000, 2.6539100000", \
                        "0.5255850000, 0.5371020000, 0.5660580000, 0.6405360000, 0.8346910000, 1.3460700000, 2.6977900000", \
                        "0.5831330000, 0.5946450000, 0.6236130000, 0.6980950000, 0.8922760000, 1.4036300000, 2.7553600000", \
                        "0.6447780000, 0.6562890000, 0.6852560000, 0.7597210000, 0.9538980000, 1.4652300000, 2.8169800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0192897000, 0.0251397000, 0.0396812000, 0.0770629000, 0.1791330000, 0.4568240000, 1.1943700000", \
                        "0.0192697000, 0.0251406000, 0.0396990000, 0.0770637000, 0.1791330000, 0.4568110000, 1.1943600000", \
                        "0.0192783000, 0.0251332000, 0.0397042000, 0.0770533000, 0.1791300000, 0.4568110000, 1.1943500000", \
                        "0.0192862000, 0.0251345000, 0.0396856000, 0.0770636000, 0.1791320000, 0.4568110000, 1.1943500000", \
                        "0.0192856000, 0.0251352000, 0.0396831000, 0.0770565000, 0.1791310000, 0.4568140000, 1.1943500000", \
                        "0.0192946000, 0.0251318000, 0.0396633000, 0.0770336000, 0.1791380000, 0.4568170000, 1.1943400000", \
                        "0.0192904000, 0.0251399000, 0.0396834000, 0.0770672000, 0.1791330000, 0.4568140000, 1.1943800000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0308439000, 0.0449942000, 0.0839161000, 0.1889600000, 0.4676800000, 1.2050500000, 3.1558900000", \
                        "0.0308407000, 0.0449650000, 0.0839399000, 0.1889440000, 0.4676800000, 1.2050600000, 3.1558800000", \
                        "0.0308441000, 0.0449723000, 0.0839400000, 0.1889600000, 0.4676810000, 1.2050600000, 3.1558800000", \
                        "0.0307875000, 0.0449954000, 0.0838956000, 0.1889600000, 0.4676810000, 1.2050600000, 3.1558800000", \
                        "0.0308404000, 0.0449919000, 0.0839124000, 0.1889600000, 0.4676810000, 1.2050500000, 3.1558900000", \
                        "0.0308413000, 0.0449720000, 0.0839140000, 0.1889590000, 0.4676960000, 1.2050600000, 3.1558800000", \
                        "0.0308372000, 0.0449783000, 0.0839298000, 0.1889470000, 0.4676830000, 1.2050800000, 3.1558800000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.2531460000, 0.2649450000, 0.2943940000, 0.3695010000, 0.5633980000, 1.0737800000, 2.4227500000", \
                        "0.2580470000, 0.2698470000, 0.2993040000, 0.3744080000, 0.5682960000, 1.0786800000, 2.4276400000", \
                        "0.2708300000, 0.2826330000, 0.3120910000, 0.3871910000, 0.5810830000, 1.0914500000, 2.4404300000", \
                        "0.3024940000, 0.3142910000, 0.3437300000, 0.4188450000, 0.6127050000, 1.1231200000, 2.4720700000", \
                        "0.3778360000, 0.3896380000, 0.4190990000, 0.4941950000, 0.6880800000, 1.1984600000, 2.5474100000", \
                        "0.5452350000, 0.5570920000, 0.5865630000, 0.6616430000, 0.8555740000, 1.3660700000, 2.7150800000", \
                        "0.8371680000, 0.8495470000, 0.8790720000, 0.9544480000, 1.1486600000, 1.6593600000, 3.0084500000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0321948000, 0.0463755000, 0.0853241000, 0.1896080000, 0.4668630000, 1.2026900000, 3.1496800000", \
                        "0.0321790000, 0.0463494000, 0.0853472000, 0.1896090000, 0.4668270000, 1.2027000000, 3.1496900000", \
                        "0.0321838000, 0.0463783000, 0.0853539000, 0.1895810000, 0.4668030000, 1.2026900000, 3.1496900000", \
                        "0.0321935000, 0.0463715000, 0.0853155000, 0.1896100000, 0.4667880000, 1.2027100000, 3.1496800000", \
                        "0.0321722000, 0.0463173000, 0.0853342000, 0.1896020000, 0.4668630000, 1.2026800000, 3.1496900000", \
                        "0.0327737000, 0.0467808000, 0.0855751000, 0.1896720000, 0.4668120000, 1.2027200000, 3.1496900000", \
                        "0.0359183000, 0.0490511000, 0.0867110000, 0.1904380000, 0.4672080000, 1.2027600000, 3.1496900000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0029513500;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0029510667;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0040749570, 0.0040677165, 0.0040637070, 0.0040620060, 0.0040618980, 0.0040663395, 0.0040730130");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0040534290, -0.0040482585, -0.0040444740, -0.0040427550, -0.0040418685, -0.0040398930, -0.0040364280");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029516333;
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
                    values("0.3013350000, 0.8333333333, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        }
}
