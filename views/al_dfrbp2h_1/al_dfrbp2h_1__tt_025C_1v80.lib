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
            value : 0.0179842140;
            when : "RESET_B&!CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0142525800;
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
        cell_leakage_power : 0.0153963990;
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
            capacitance : 0.0018595972;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018595056;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0209703600, 0.0208369800, 0.0206506800, 0.0204584400, 0.0203148000, 0.0204197400, 0.0211270500");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0158360850, 0.0157695030, 0.0156406590, 0.0154032750, 0.0151880940, 0.0152154810, 0.0158899140");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018596889;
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
            capacitance : 0.0015810389;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015760778;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0101291670, 0.0100821510, 0.0100213155, 0.0099603495, 0.0099113895, 0.0098859825, 0.0099996615");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0064223280, 0.0063932760, 0.0063603585, 0.0063104040, 0.0062505675, 0.0062186490, 0.0063309870");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015860000;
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
                    values("0.0237019950, 0.0224486442, 0.0191191824, 0.0101867238, -0.0137111130, -0.0768682710, -0.2428495650", \
                        "0.0237023370, 0.0224479062, 0.0191180844, 0.0101863458, -0.0137143710, -0.0768675690, -0.2428584030", \
                        "0.0236945610, 0.0224408502, 0.0191106684, 0.0101789298, -0.0137223270, -0.0768757050, -0.2428703190", \
                        "0.0237049650, 0.0224512542, 0.0191210724, 0.0101875338, -0.0137128230, -0.0768647610, -0.2428543350", \
                        "0.0237718260, 0.0225184752, 0.0191864934, 0.0102540348, -0.0136434420, -0.0767953800, -0.2427817140", \
                        "0.0238792590, 0.0226248282, 0.0192926664, 0.0103594878, -0.0135370890, -0.0766832670, -0.2426627610", \
                        "0.0240396660, 0.0227855952, 0.0194518134, 0.0105220548, -0.0133757820, -0.0765169200, -0.2424915540");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0277442550, 0.0291028842, 0.0326643624, 0.0419947038, 0.0663638670, 0.1302721290, 0.2984439150", \
                        "0.0277472970, 0.0291059262, 0.0326675844, 0.0419973858, 0.0663678090, 0.1302757110, 0.2984492970", \
                        "0.0277476210, 0.0291057102, 0.0326666484, 0.0419959098, 0.0663636330, 0.1302695550, 0.2984467410", \
                        "0.0276917850, 0.0290518542, 0.0326120724, 0.0419413338, 0.0663074370, 0.1302117390, 0.2983871250", \
                        "0.0276117660, 0.0289694952, 0.0325288134, 0.0418546548, 0.0662203980, 0.1301209200, 0.2982963060", \
                        "0.0275399190, 0.0288969282, 0.0324555264, 0.0417754278, 0.0661395510, 0.1300395330, 0.2982077190", \
                        "0.0274666860, 0.0288244152, 0.0323786934, 0.0416942748, 0.0660520980, 0.1299411000, 0.2981092860");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0345210525, 0.0332561817, 0.0299122749, 0.0209928663, -0.0028032255, -0.0657978435, -0.2316546225", \
                        "0.0343931175, 0.0331287417, 0.0297851499, 0.0208697913, -0.0029250405, -0.0659177235, -0.2317720725", \
                        "0.0342367020, 0.0329711112, 0.0296274294, 0.0207136458, -0.0030793860, -0.0660709440, -0.2319305580", \
                        "0.0341021655, 0.0328325697, 0.0294843429, 0.0205669593, -0.0032162175, -0.0662021955, -0.2320609545", \
                        "0.0339808995, 0.0327054087, 0.0293386869, 0.0204123033, -0.0033372135, -0.0662806215, -0.2321212905", \
                        "0.0338370480, 0.0325413072, 0.0291481704, 0.0201973068, -0.0035309250, -0.0663967530, -0.2321902170", \
                        "0.0342842940, 0.0329593932, 0.0295077114, 0.0204832728, -0.0032958990, -0.0661430070, -0.2318817510");
                }
                related_pin : "RESET_B";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            max_capacitance : 0.1191467179;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.3981340000, 0.4040280000, 0.4176000000, 0.4464370000, 0.5061870000, 0.6398550000, 0.9754460000", \
                        "0.4028160000, 0.4087170000, 0.4222810000, 0.4511240000, 0.5108720000, 0.6445340000, 0.9801400000", \
                        "0.4137860000, 0.4196890000, 0.4332500000, 0.4620830000, 0.5218340000, 0.6555050000, 0.9911110000", \
                        "0.4389760000, 0.4448790000, 0.4584340000, 0.4872810000, 0.5470360000, 0.6807080000, 1.0163200000", \
                        "0.4828400000, 0.4887430000, 0.5023050000, 0.5311480000, 0.5909050000, 0.7245790000, 1.0602000000", \
                        "0.5403930000, 0.5462850000, 0.5598550000, 0.5887020000, 0.6484560000, 0.7821540000, 1.1177800000", \
                        "0.6018640000, 0.6077660000, 0.6213300000, 0.6501830000, 0.7099620000, 0.8436550000, 1.1793100000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.3294410000, 0.3374120000, 0.3574420000, 0.4075750000, 0.5354340000, 0.8679520000, 1.7401300000", \
                        "0.3341230000, 0.3420940000, 0.3621260000, 0.4122520000, 0.5401210000, 0.8726460000, 1.7448200000", \
                        "0.3450040000, 0.3529770000, 0.3729870000, 0.4231280000, 0.5509830000, 0.8835140000, 1.7556900000", \
                        "0.3695790000, 0.3775500000, 0.3975670000, 0.4477000000, 0.5755660000, 0.9080680000, 1.7802600000", \
                        "0.4139050000, 0.4218750000, 0.4418870000, 0.4919960000, 0.6198700000, 0.9523820000, 1.8245500000", \
                        "0.4737900000, 0.4817490000, 0.5017860000, 0.5518960000, 0.6797640000, 1.0122800000, 1.8844100000", \
                        "0.5408070000, 0.5487640000, 0.5687930000, 0.6189270000, 0.7467960000, 1.0793000000, 1.9514200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0488002000, 0.0526825000, 0.0624707000, 0.0867447000, 0.1474630000, 0.3096220000, 0.7548060000", \
                        "0.0488013000, 0.0526779000, 0.0624794000, 0.0867272000, 0.1474640000, 0.3096230000, 0.7547270000", \
                        "0.0488027000, 0.0526805000, 0.0624894000, 0.0867693000, 0.1474660000, 0.3096240000, 0.7548040000", \
                        "0.0488002000, 0.0526875000, 0.0624911000, 0.0867679000, 0.1474620000, 0.3096330000, 0.7547390000", \
                        "0.0487944000, 0.0526823000, 0.0625072000, 0.0867430000, 0.1474580000, 0.3096200000, 0.7546270000", \
                        "0.0488044000, 0.0526641000, 0.0625054000, 0.0867378000, 0.1474870000, 0.3096230000, 0.7547480000", \
                        "0.0488068000, 0.0526821000, 0.0624831000, 0.0867667000, 0.1474540000, 0.3096190000, 0.7547860000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0676558000, 0.0766940000, 0.1006850000, 0.1664950000, 0.3448160000, 0.8186690000, 2.0650700000", \
                        "0.0676573000, 0.0766936000, 0.1006840000, 0.1664950000, 0.3448550000, 0.8186670000, 2.0650500000", \
                        "0.0676583000, 0.0766935000, 0.1006820000, 0.1664920000, 0.3448570000, 0.8186690000, 2.0649700000", \
                        "0.0676593000, 0.0766970000, 0.1006740000, 0.1664860000, 0.3448580000, 0.8186670000, 2.0650000000", \
                        "0.0676577000, 0.0766927000, 0.1006810000, 0.1664950000, 0.3448670000, 0.8185290000, 2.0650400000", \
                        "0.0676710000, 0.0766932000, 0.1006880000, 0.1665120000, 0.3448470000, 0.8186710000, 2.0651100000", \
                        "0.0677054000, 0.0767383000, 0.1007040000, 0.1665290000, 0.3448800000, 0.8185670000, 2.0648700000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.2069570000, 0.2135440000, 0.2287380000, 0.2614070000, 0.3223800000, 0.4580470000, 0.7942790000", \
                        "0.2118670000, 0.2184430000, 0.2336450000, 0.2663270000, 0.3273150000, 0.4629890000, 0.7991990000", \
                        "0.2246440000, 0.2312180000, 0.2464090000, 0.2790910000, 0.3400750000, 0.4757640000, 0.8119470000", \
                        "0.2562790000, 0.2628440000, 0.2780010000, 0.3106640000, 0.3716470000, 0.5074870000, 0.8434760000", \
                        "0.3316310000, 0.3381490000, 0.3532460000, 0.3858580000, 0.4468600000, 0.5831440000, 0.9185260000", \
                        "0.4971660000, 0.5041980000, 0.5202640000, 0.5541350000, 0.6151700000, 0.7516300000, 1.0863000000", \
                        "0.7815520000, 0.7907420000, 0.8116240000, 0.8534030000, 0.9209810000, 1.0571200000, 1.3915000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0554007000, 0.0598054000, 0.0709110000, 0.0946625000, 0.1534340000, 0.3199810000, 0.7555720000", \
                        "0.0554021000, 0.0598101000, 0.0709181000, 0.0946496000, 0.1534360000, 0.3199580000, 0.7555410000", \
                        "0.0554145000, 0.0598103000, 0.0709355000, 0.0946656000, 0.1534870000, 0.3199500000, 0.7552900000", \
                        "0.0554158000, 0.0598123000, 0.0709267000, 0.0946704000, 0.1538030000, 0.3197690000, 0.7552700000", \
                        "0.0553547000, 0.0597914000, 0.0709427000, 0.0946483000, 0.1551890000, 0.3189530000, 0.7542890000", \
                        "0.0629923000, 0.0670479000, 0.0773275000, 0.0985365000, 0.1597530000, 0.3165290000, 0.7531330000", \
                        "0.0897147000, 0.0945040000, 0.1048130000, 0.1263720000, 0.1754690000, 0.3153170000, 0.7530000000");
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
                    values("0.0261908550, 0.0249694488, 0.0215996940, 0.0123988032, -0.0121878990, -0.0773424990, -0.2497847850", \
                        "0.0261937170, 0.0249724908, 0.0216021960, 0.0124016652, -0.0121835970, -0.0773396370, -0.2497817430", \
                        "0.0261944010, 0.0249720948, 0.0216014400, 0.0124001892, -0.0121879530, -0.0773443530, -0.2497839390", \
                        "0.0261385650, 0.0249184188, 0.0215474040, 0.0123459732, -0.0122439690, -0.0774007290, -0.2498408550", \
                        "0.0260583660, 0.0248365998, 0.0214641450, 0.0122594742, -0.0123308280, -0.0774868680, -0.2499302340", \
                        "0.0259868790, 0.0247643928, 0.0213921180, 0.0121852872, -0.0124073550, -0.0775671750, -0.2500143210", \
                        "0.0259140060, 0.0246922398, 0.0213176250, 0.0121071942, -0.0124944480, -0.0776629080, -0.2501163540");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0253297350, 0.0267307488, 0.0303775740, 0.0398428632, 0.0645345810, 0.1296045810, 0.3014830350", \
                        "0.0253300770, 0.0267292908, 0.0303759360, 0.0398412252, 0.0645320430, 0.1296063630, 0.3014758170", \
                        "0.0253224810, 0.0267231348, 0.0303706800, 0.0398341692, 0.0645260670, 0.1296020070, 0.3014732610", \
                        "0.0253328850, 0.0267333588, 0.0303794640, 0.0398447532, 0.0645373710, 0.1296215910, 0.3015072450", \
                        "0.0253997460, 0.0268002198, 0.0304457850, 0.0399107142, 0.0646083720, 0.1297143720, 0.3016288260", \
                        "0.0255080790, 0.0269078328, 0.0305523180, 0.0400071672, 0.0647195850, 0.1298795850, 0.3018822390", \
                        "0.0256675860, 0.0270676998, 0.0307085850, 0.0401690142, 0.0648439920, 0.1300979520, 0.3023004060");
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
                    values("0.0361581075, 0.0375587613, 0.0412127865, 0.0506848707, 0.0754120035, 0.1405640835, 0.3125271375", \
                        "0.0360302175, 0.0374316363, 0.0410844015, 0.0505580607, 0.0752858685, 0.1404415035, 0.3124099575", \
                        "0.0358744770, 0.0372756708, 0.0409294260, 0.0504016902, 0.0751277430, 0.1402885530, 0.3122588070", \
                        "0.0357421905, 0.0371422593, 0.0407951145, 0.0502653087, 0.0749916765, 0.1401562215, 0.3121363755", \
                        "0.0356265045, 0.0370278333, 0.0406762785, 0.0501405327, 0.0748708605, 0.1400443605, 0.3120425145", \
                        "0.0354880530, 0.0368793018, 0.0405157320, 0.0499749462, 0.0747177840, 0.1399268340, 0.3119704380", \
                        "0.0359473590, 0.0373239828, 0.0409326930, 0.0503959122, 0.0751123350, 0.1403958600, 0.3125771640");
                }
            }
            max_capacitance : 0.0808055765;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.3543720000, 0.3616170000, 0.3770500000, 0.4104200000, 0.4904240000, 0.6988560000, 1.2500900000", \
                        "0.3590430000, 0.3662990000, 0.3817330000, 0.4150980000, 0.4951190000, 0.7035570000, 1.2547700000", \
                        "0.3699280000, 0.3771810000, 0.3925980000, 0.4259740000, 0.5059820000, 0.7144200000, 1.2656300000", \
                        "0.3944950000, 0.4017560000, 0.4171740000, 0.4505480000, 0.5305660000, 0.7389950000, 1.2902200000", \
                        "0.4388290000, 0.4460810000, 0.4614990000, 0.4948470000, 0.5748690000, 0.7833200000, 1.3345300000", \
                        "0.4987110000, 0.5059680000, 0.5214000000, 0.5547500000, 0.6347670000, 0.8432160000, 1.3943900000", \
                        "0.5657360000, 0.5729760000, 0.5884120000, 0.6217960000, 0.7017980000, 0.9102310000, 1.4613900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.4408710000, 0.4523760000, 0.4813420000, 0.5558170000, 0.7499770000, 1.2613800000, 2.6132200000", \
                        "0.4455510000, 0.4570650000, 0.4860300000, 0.5604930000, 0.7546630000, 1.2660600000, 2.6179100000", \
                        "0.4565250000, 0.4680360000, 0.4969990000, 0.5714620000, 0.7656270000, 1.2770300000, 2.6288900000", \
                        "0.4817100000, 0.4932250000, 0.5221800000, 0.5966600000, 0.7908330000, 1.3022200000, 2.6540400000", \
                        "0.5255760000, 0.5370890000, 0.5660470000, 0.6405250000, 0.8346920000, 1.3460900000, 2.6979400000", \
                        "0.5831320000, 0.5946420000, 0.6236050000, 0.6980820000, 0.8922690000, 1.4036700000, 2.7554900000", \
                        "0.6446020000, 0.6561090000, 0.6850740000, 0.7595450000, 0.9537190000, 1.4651000000, 2.8169600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0192897000, 0.0251346000, 0.0396813000, 0.0770640000, 0.1791190000, 0.4568190000, 1.1944800000", \
                        "0.0192906000, 0.0251338000, 0.0396902000, 0.0770525000, 0.1791330000, 0.4568180000, 1.1944900000", \
                        "0.0192748000, 0.0251332000, 0.0396758000, 0.0770550000, 0.1791340000, 0.4568190000, 1.1944900000", \
                        "0.0192786000, 0.0251414000, 0.0396842000, 0.0770600000, 0.1791340000, 0.4568190000, 1.1944600000", \
                        "0.0192722000, 0.0251306000, 0.0396680000, 0.0770633000, 0.1791320000, 0.4568280000, 1.1944800000", \
                        "0.0192684000, 0.0251386000, 0.0396834000, 0.0770473000, 0.1791430000, 0.4568300000, 1.1944700000", \
                        "0.0192813000, 0.0251502000, 0.0396941000, 0.0770609000, 0.1791280000, 0.4568240000, 1.1944300000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0308432000, 0.0449943000, 0.0839378000, 0.1889600000, 0.4676830000, 1.2054500000, 3.1564700000", \
                        "0.0308703000, 0.0449913000, 0.0839302000, 0.1889590000, 0.4676810000, 1.2054500000, 3.1562500000", \
                        "0.0308361000, 0.0449940000, 0.0839193000, 0.1889430000, 0.4676830000, 1.2054500000, 3.1564600000", \
                        "0.0308565000, 0.0449717000, 0.0839398000, 0.1889270000, 0.4676800000, 1.2054400000, 3.1566100000", \
                        "0.0308488000, 0.0449513000, 0.0838980000, 0.1889600000, 0.4676810000, 1.2054500000, 3.1563800000", \
                        "0.0308722000, 0.0449695000, 0.0839207000, 0.1889590000, 0.4676950000, 1.2054500000, 3.1566000000", \
                        "0.0308407000, 0.0449899000, 0.0839339000, 0.1889420000, 0.4676820000, 1.2051500000, 3.1565600000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.2531400000, 0.2649410000, 0.2943990000, 0.3695050000, 0.5634120000, 1.0738100000, 2.4229000000", \
                        "0.2580550000, 0.2698440000, 0.2992980000, 0.3744080000, 0.5682920000, 1.0787300000, 2.4277900000", \
                        "0.2708400000, 0.2826380000, 0.3120920000, 0.3871900000, 0.5810830000, 1.0915000000, 2.4405800000", \
                        "0.3024880000, 0.3142910000, 0.3437390000, 0.4188440000, 0.6127330000, 1.1231400000, 2.4722600000", \
                        "0.3778350000, 0.3896380000, 0.4190900000, 0.4941710000, 0.6880810000, 1.1985100000, 2.5475400000", \
                        "0.5452250000, 0.5570900000, 0.5865500000, 0.6616390000, 0.8555760000, 1.3661100000, 2.7152200000", \
                        "0.8369980000, 0.8493810000, 0.8789040000, 0.9542920000, 1.1485000000, 1.6591900000, 3.0083900000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0321883000, 0.0463791000, 0.0855563000, 0.1903400000, 0.4675860000, 1.2030900000, 3.1503900000", \
                        "0.0321955000, 0.0463789000, 0.0855600000, 0.1903360000, 0.4675820000, 1.2031000000, 3.1504100000", \
                        "0.0321986000, 0.0463777000, 0.0855543000, 0.1902970000, 0.4675140000, 1.2030900000, 3.1504000000", \
                        "0.0321990000, 0.0463772000, 0.0855403000, 0.1903180000, 0.4675310000, 1.2031000000, 3.1504100000", \
                        "0.0321842000, 0.0463647000, 0.0855372000, 0.1902910000, 0.4675200000, 1.2030900000, 3.1504000000", \
                        "0.0327738000, 0.0467813000, 0.0858581000, 0.1903560000, 0.4674830000, 1.2030900000, 3.1504200000", \
                        "0.0359400000, 0.0490655000, 0.0867058000, 0.1909380000, 0.4677080000, 1.2029000000, 3.1503900000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0030022139;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0029512389;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0040769325, 0.0040685625, 0.0040640130, 0.0040622445, 0.0040629555, 0.0040652820, 0.0040710060");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0040532400, -0.0040479120, -0.0040446405, -0.0040427505, -0.0040418820, -0.0040404825, -0.0040369815");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030531889;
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
