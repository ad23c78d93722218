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
            value : 0.0121839120;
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
            value : 0.0180439200;
            when : "RESET_B&CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0124171560;
            when : "RESET_B&CLK&D&!Q&Q_N";
        }
        area : 2.5024000000;
        cell_leakage_power : 0.0154031880;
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
            fall_capacitance : 0.0018594111;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0209702700, 0.0208374300, 0.0206506800, 0.0204582600, 0.0203146200, 0.0204197400, 0.0211269600");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0158353290, 0.0157699980, 0.0156408930, 0.0154031760, 0.0151872750, 0.0152160210, 0.0158901840");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018597167;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3327530000, 0.8333333333, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1626930000, 0.8333333333, 2.5000000000");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0015810639;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015761000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0101287080, 0.0100826595, 0.0100216530, 0.0099602100, 0.0099113535, 0.0098860005, 0.0099996480");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0064226115, 0.0063931230, 0.0063604530, 0.0063104490, 0.0062504100, 0.0062184105, 0.0063306675");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015860278;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1888780000, 0.3652300000, 0.6648700000", \
                        "0.0570957000, 0.2341680000, 0.5336560000", \
                        "-0.0277122000, 0.1552930000, 0.4519920000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0984778000, 0.2009620000, 0.2694490000", \
                        "0.0136366000, 0.1030530000, 0.1596560000", \
                        "0.0177640000, 0.0974121000, 0.1438100000");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0683412000, -0.2380690000, -0.4918690000", \
                        "0.0445483000, -0.1303550000, -0.3896010000", \
                        "0.1150870000, -0.0617682000, -0.3217960000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0404312000, -0.1326600000, -0.1786480000", \
                        "0.0068921900, -0.0719729000, -0.1100570000", \
                        "-0.0035153100, -0.0763206000, -0.1108090000");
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
                    values("0.0236973510, 0.0224429202, 0.0191109384, 0.0101854998, -0.0137130570, -0.0768770550, -0.2428745490", \
                        "0.0236885220, 0.0224321112, 0.0191019294, 0.0101779308, -0.0137215260, -0.0768932640, -0.2428907580", \
                        "0.0236855070, 0.0224289162, 0.0190980144, 0.0101723958, -0.0137267010, -0.0769038390, -0.2429007930", \
                        "0.0236982240, 0.0224419932, 0.0191107314, 0.0101872728, -0.0137120040, -0.0768931020, -0.2428914960", \
                        "0.0237764250, 0.0225201942, 0.0191894724, 0.0102656538, -0.0136332630, -0.0768143610, -0.2428179750", \
                        "0.0238805190, 0.0226269882, 0.0192935664, 0.0103695678, -0.0135277290, -0.0767018070, -0.2427160410", \
                        "0.0240239160, 0.0227682252, 0.0194375034, 0.0105093648, -0.0133846920, -0.0765575100, -0.2425881240");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0277399710, 0.0290955402, 0.0326553984, 0.0419877198, 0.0663423030, 0.1302386850, 0.2984788710", \
                        "0.0277370820, 0.0290915712, 0.0326498094, 0.0419832108, 0.0663336540, 0.1302248160, 0.2984650020", \
                        "0.0277328070, 0.0290916162, 0.0326532744, 0.0419834358, 0.0663363990, 0.1302189210, 0.2984573070", \
                        "0.0276848640, 0.0290409732, 0.0326040714, 0.0419317128, 0.0662839560, 0.1301632380, 0.2984016240", \
                        "0.0276160050, 0.0289722942, 0.0325296324, 0.0418533138, 0.0662105970, 0.1300875390, 0.2983223250", \
                        "0.0275444190, 0.0288996282, 0.0324567864, 0.0417694878, 0.0661240710, 0.1300029930, 0.2982341790", \
                        "0.0274624560, 0.0288115452, 0.0323692434, 0.0416745648, 0.0660228480, 0.1298742300, 0.2981216160");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0345072105, 0.0332396847, 0.0298939329, 0.0209768193, -0.0028263825, -0.0658560105, -0.2317118895", \
                        "0.0343870470, 0.0331194312, 0.0297745794, 0.0208609758, -0.0029407860, -0.0659574090, -0.2318159430", \
                        "0.0342292005, 0.0329605947, 0.0296163279, 0.0207039843, -0.0030942675, -0.0661096755, -0.2319686595", \
                        "0.0340945785, 0.0328207977, 0.0294705009, 0.0205578423, -0.0032304195, -0.0662331825, -0.2320932465", \
                        "0.0339709140, 0.0326941632, 0.0293282514, 0.0204035328, -0.0033462990, -0.0663082470, -0.2321521110", \
                        "0.0338180355, 0.0325201347, 0.0291285729, 0.0201878793, -0.0035378775, -0.0664251255, -0.2322216945", \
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
                        "0.5405480000, 0.5464530000, 0.5600160000, 0.5888570000, 0.6486290000, 0.7824130000, 1.1180700000", \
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
                        "0.0489217000, 0.0528315000, 0.0625634000, 0.0868949000, 0.1477590000, 0.3097680000, 0.7547260000", \
                        "0.0489208000, 0.0528319000, 0.0625747000, 0.0868948000, 0.1477590000, 0.3097770000, 0.7547510000", \
                        "0.0489154000, 0.0528284000, 0.0625811000, 0.0868909000, 0.1477460000, 0.3097770000, 0.7547510000", \
                        "0.0489313000, 0.0528227000, 0.0625565000, 0.0868818000, 0.1477580000, 0.3097820000, 0.7546860000", \
                        "0.0489271000, 0.0528326000, 0.0625378000, 0.0869033000, 0.1477630000, 0.3097910000, 0.7549050000", \
                        "0.0489271000, 0.0528389000, 0.0625871000, 0.0869025000, 0.1477500000, 0.3097680000, 0.7546100000");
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
                    values("0.0555347000, 0.0598831000, 0.0710395000, 0.0948060000, 0.1536230000, 0.3200140000, 0.7553210000", \
                        "0.0556112000, 0.0598769000, 0.0710137000, 0.0947864000, 0.1536130000, 0.3200400000, 0.7553040000", \
                        "0.0555235000, 0.0599210000, 0.0711065000, 0.0948070000, 0.1536830000, 0.3200140000, 0.7556280000", \
                        "0.0555731000, 0.0599535000, 0.0710745000, 0.0947929000, 0.1540090000, 0.3198220000, 0.7554130000", \
                        "0.0555420000, 0.0598770000, 0.0710461000, 0.0947718000, 0.1554090000, 0.3190370000, 0.7545400000", \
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
                    values("0.0261862110, 0.0249671448, 0.0215990100, 0.0123975792, -0.0121988430, -0.0773451630, -0.2497822290", \
                        "0.0261853020, 0.0249631758, 0.0215934210, 0.0123901902, -0.0122049720, -0.0773554320, -0.2497935780", \
                        "0.0261803070, 0.0249630408, 0.0215979660, 0.0123902352, -0.0122040270, -0.0773631270, -0.2498010930", \
                        "0.0261320040, 0.0249168978, 0.0215494830, 0.0123412122, -0.0122559300, -0.0774137700, -0.2498551560", \
                        "0.0260618850, 0.0248437188, 0.0214741440, 0.0122637132, -0.0123319890, -0.0774910890, -0.2499301350", \
                        "0.0259964190, 0.0247778928, 0.0214050780, 0.0121960872, -0.0124021350, -0.0775628550, -0.2500049610", \
                        "0.0259099560, 0.0246901698, 0.0213214950, 0.0121054842, -0.0124997580, -0.0776809980, -0.2501285040");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0253234710, 0.0267189048, 0.0303556500, 0.0398335392, 0.0645227370, 0.1296107370, 0.3014855910", \
                        "0.0253142820, 0.0267080958, 0.0303466410, 0.0398259702, 0.0645131880, 0.1295968680, 0.3014735220", \
                        "0.0253114470, 0.0267052608, 0.0303430860, 0.0398213352, 0.0645107130, 0.1295927730, 0.3014748270", \
                        "0.0253241640, 0.0267186978, 0.0303559830, 0.0398372922, 0.0645281100, 0.1296162900, 0.3015073440", \
                        "0.0254029050, 0.0267968988, 0.0304356240, 0.0399142332, 0.0646030710, 0.1297205910, 0.3016404450", \
                        "0.0255075390, 0.0269018928, 0.0305382780, 0.0399758472, 0.0647244450, 0.1298934450, 0.3018978990", \
                        "0.0256498560, 0.0270445698, 0.0306789750, 0.0401097042, 0.0646919820, 0.1300796820, 0.3022965360");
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
                    values("0.0361420605, 0.0375363693, 0.0411837345, 0.0506605887, 0.0753757065, 0.1405113165, 0.3124707705", \
                        "0.0360226620, 0.0374162958, 0.0410643360, 0.0505394352, 0.0752556330, 0.1404042480, 0.3123677520", \
                        "0.0358651305, 0.0372605643, 0.0409088745, 0.0503865387, 0.0751013415, 0.1402547715, 0.3122227755", \
                        "0.0357329835, 0.0371263473, 0.0407722275, 0.0502484067, 0.0749684745, 0.1401295545, 0.3121047585", \
                        "0.0356166540, 0.0370117278, 0.0406571130, 0.0501265422, 0.0748541700, 0.1400274000, 0.3120246540", \
                        "0.0354677355, 0.0368564643, 0.0404823195, 0.0499301937, 0.0747001215, 0.1399124565, 0.3119583105", \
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
                        "0.4457620000, 0.4572000000, 0.4861220000, 0.5606400000, 0.7548080000, 1.2662400000, 2.6180800000", \
                        "0.4567540000, 0.4681910000, 0.4971210000, 0.5716120000, 0.7657950000, 1.2772100000, 2.6290500000", \
                        "0.4819710000, 0.4934080000, 0.5223380000, 0.5968310000, 0.7910030000, 1.3024300000, 2.6542600000", \
                        "0.5259730000, 0.5374040000, 0.5663390000, 0.6408510000, 0.8349280000, 1.3464700000, 2.6982800000", \
                        "0.5834440000, 0.5949030000, 0.6238190000, 0.6983430000, 0.8925180000, 1.4040200000, 2.7558200000", \
                        "0.6445450000, 0.6559800000, 0.6849060000, 0.7594340000, 0.9535940000, 1.4650300000, 2.8168500000");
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
                        "0.0310976000, 0.0450779000, 0.0839975000, 0.1889660000, 0.4678970000, 1.2059400000, 3.1563200000", \
                        "0.0310969000, 0.0450778000, 0.0839975000, 0.1889650000, 0.4678990000, 1.2059400000, 3.1562900000", \
                        "0.0310905000, 0.0450785000, 0.0839969000, 0.1890140000, 0.4679020000, 1.2059400000, 3.1562900000", \
                        "0.0311020000, 0.0450959000, 0.0839993000, 0.1890090000, 0.4678980000, 1.2059400000, 3.1563600000", \
                        "0.0311036000, 0.0451163000, 0.0839998000, 0.1889560000, 0.4679010000, 1.2054600000, 3.1564600000", \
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
            capacitance : 0.0030014250;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0029513111;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0040765995, 0.0040684680, 0.0040640445, 0.0040623615, 0.0040628160, 0.0040652595, 0.0040713390");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0040527720, -0.0040482720, -0.0040445235, -0.0040428135, -0.0040419045, -0.0040401225, -0.0040374225");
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
                    values("-0.2193010000, -0.1169660000, 0.1343050000", \
                        "-0.3550280000, -0.2659500000, -0.0575549000", \
                        "-0.4488020000, -0.3671300000, -0.1817300000");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2907120000, 0.4264770000, 0.7062510000", \
                        "0.4116400000, 0.5449440000, 0.8164880000", \
                        "0.4994260000, 0.6281130000, 0.8913610000");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3019300000, 0.8333333333, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        }
}
