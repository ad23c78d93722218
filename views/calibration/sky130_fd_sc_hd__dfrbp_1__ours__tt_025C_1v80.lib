/* sky130_fd_sc_hd__dfrbp_1 at tt_025C_1v80: characterised by alder.liberty from the parasitic netlist with ngspice
   (.lib tt, 1.8 V, 25.0 C) on the grids of the kit's sky130_fd_sc_hd__dfrbp_1.
   Delay 50%-50%, transition 20%-80% (input ramp 0-100% = slew/0.6); internal energy of an arc =
   E(VPWR) - the input pin's own energy - C*VDD^2/2.  Constraints by bisection, clock->output pushed
   out by 10%; removal: the output stays within 10% of VDD of its forced value. */
library ("sky130_fd_sc_hd__dfrbp_1__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__dfrbp_1") {
        leakage_power () {
            value : 0.0191073600;
            when : "!RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0207174600;
            when : "!RESET_B&!CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0149101020;
            when : "!RESET_B&CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0230265000;
            when : "!RESET_B&CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0205954200;
            when : "RESET_B&!CLK&!D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0191561400;
            when : "RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0220611600;
            when : "RESET_B&!CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0207748800;
            when : "RESET_B&!CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0183618000;
            when : "RESET_B&CLK&!D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0150006240;
            when : "RESET_B&CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0263143800;
            when : "RESET_B&CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0231204600;
            when : "RESET_B&CLK&D&!Q&Q_N";
        }
        area : 28.7776000000;
        cell_leakage_power : 0.0202621905;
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
            capacitance : 0.0020700194;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0020699833;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0260960400, 0.0259487100, 0.0257335200, 0.0254970900, 0.0252777600, 0.0252908100, 0.0259231500");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0175385520, 0.0174678210, 0.0173202930, 0.0170102610, 0.0166927590, 0.0166335390, 0.0172250280");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020700556;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2553290000, 0.8333333333, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1757850000, 0.8333333333, 2.5000000000");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0021517139;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0021517333;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0129591945, 0.0128203020, 0.0126952155, 0.0126056835, 0.0125824545, 0.0127511955, 0.0133992090");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0060950547, 0.0060033875, 0.0058984740, 0.0057977051, 0.0057438486, 0.0058680104, 0.0064872693");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021516944;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1185520000, 0.3387720000, 0.6754960000", \
                        "0.0134258000, 0.2279370000, 0.5580100000", \
                        "-0.0555225000, 0.1557410000, 0.4802230000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0890310000, 0.2043620000, 0.2842510000", \
                        "0.0081427100, 0.1142970000, 0.1819180000", \
                        "0.0018379800, 0.1027910000, 0.1641410000");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0294830000, -0.2277700000, -0.4765320000", \
                        "0.0764999000, -0.1252390000, -0.3998810000", \
                        "0.1404080000, -0.0580031000, -0.3361840000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0417919000, -0.1461910000, -0.2004360000", \
                        "0.0163203000, -0.0821524000, -0.1322000000", \
                        "0.0202801000, -0.0748863000, -0.1249070000");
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
                    values("0.0314416080, 0.0301605372, 0.0268328754, 0.0179094168, -0.0059189400, -0.0690593580, -0.2354175720", \
                        "0.0314331390, 0.0301518882, 0.0268267464, 0.0179029278, -0.0059353290, -0.0690768270, -0.2354334210", \
                        "0.0314121870, 0.0301316562, 0.0268061544, 0.0178855758, -0.0059501610, -0.0691026390, -0.2354590530", \
                        "0.0313969590, 0.0301160682, 0.0267893064, 0.0178636878, -0.0059639490, -0.0691122870, -0.2354706810", \
                        "0.0314513010, 0.0301684302, 0.0268409484, 0.0179198298, -0.0059198670, -0.0690779250, -0.2354368590", \
                        "0.0315180810, 0.0302364702, 0.0269122284, 0.0179916498, -0.0058476870, -0.0689983650, -0.2353576590", \
                        "0.0316356120, 0.0303522012, 0.0270247194, 0.0181028808, -0.0057404160, -0.0688927140, -0.2352586680");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0300826080, 0.0314759772, 0.0350862354, 0.0444667968, 0.0688347000, 0.1324018620, 0.2990508480", \
                        "0.0300872790, 0.0314768682, 0.0350840664, 0.0444646278, 0.0688283910, 0.1323843930, 0.2990387790", \
                        "0.0300915270, 0.0314834562, 0.0350886744, 0.0444683358, 0.0688340790, 0.1323843210, 0.2990387070", \
                        "0.0300559590, 0.0314435682, 0.0350505864, 0.0444345678, 0.0688030110, 0.1323541530, 0.2990031390", \
                        "0.0299925810, 0.0313839702, 0.0349884684, 0.0443654298, 0.0687374730, 0.1322738550, 0.2989246410", \
                        "0.0299139210, 0.0313018902, 0.0349058484, 0.0442741698, 0.0686483730, 0.1321944750, 0.2988488610", \
                        "0.0298289520, 0.0312176412, 0.0348154794, 0.0441775008, 0.0685423440, 0.1320583860, 0.2987271720");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0405732645, 0.0392781087, 0.0359516169, 0.0270930483, 0.0033570765, -0.0597541365, -0.2260667655", \
                        "0.0404300160, 0.0391340502, 0.0358067934, 0.0269456598, 0.0032134680, -0.0598792950, -0.2261912490", \
                        "0.0402221160, 0.0389288052, 0.0355917834, 0.0267312798, 0.0030021480, -0.0600785550, -0.2263906890", \
                        "0.0399915900, 0.0387008442, 0.0353620224, 0.0264866688, 0.0027551970, -0.0603131310, -0.2266206300", \
                        "0.0398120175, 0.0385110117, 0.0351552699, 0.0262396863, 0.0025083495, -0.0605320335, -0.2268161325", \
                        "0.0397397070, 0.0383890662, 0.0349713144, 0.0259903008, 0.0022110390, -0.0607922640, -0.2270282580", \
                        "0.0404253945, 0.0389998287, 0.0354490119, 0.0263258433, 0.0024236865, -0.0605976615, -0.2267932005");
                }
                related_pin : "RESET_B";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            max_capacitance : 0.1289516228;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.4103350000, 0.4203440000, 0.4409060000, 0.4799340000, 0.5513490000, 0.7014250000, 1.0683100000", \
                        "0.4149700000, 0.4249800000, 0.4455610000, 0.4845300000, 0.5559130000, 0.7060980000, 1.0731300000", \
                        "0.4258030000, 0.4358120000, 0.4563920000, 0.4954290000, 0.5667620000, 0.7169520000, 1.0838700000", \
                        "0.4508090000, 0.4608170000, 0.4813990000, 0.5204260000, 0.5917830000, 0.7420510000, 1.1088800000", \
                        "0.4966700000, 0.5066770000, 0.5272660000, 0.5663050000, 0.6376380000, 0.7878380000, 1.1548500000", \
                        "0.5582700000, 0.5682910000, 0.5888610000, 0.6279040000, 0.6992860000, 0.8494550000, 1.2165100000", \
                        "0.6273750000, 0.6373870000, 0.6579760000, 0.6970090000, 0.7683970000, 0.9185590000, 1.2853800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.3465630000, 0.3573880000, 0.3814090000, 0.4332210000, 0.5579150000, 0.8723440000, 1.6949200000", \
                        "0.3512450000, 0.3620530000, 0.3860370000, 0.4378540000, 0.5624690000, 0.8770550000, 1.6995500000", \
                        "0.3622080000, 0.3730220000, 0.3970060000, 0.4488160000, 0.5734980000, 0.8880130000, 1.7104800000", \
                        "0.3874720000, 0.3982970000, 0.4222820000, 0.4741120000, 0.5987340000, 0.9132850000, 1.7358100000", \
                        "0.4345690000, 0.4453960000, 0.4693870000, 0.5211920000, 0.6458640000, 0.9604110000, 1.7828700000", \
                        "0.4989040000, 0.5097450000, 0.5337290000, 0.5855440000, 0.7102530000, 1.0247900000, 1.8472400000", \
                        "0.5726850000, 0.5835140000, 0.6075200000, 0.6593180000, 0.7840470000, 1.0986400000, 1.9211100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0432528000, 0.0493056000, 0.0626582000, 0.0903421000, 0.1552120000, 0.3270020000, 0.8053580000", \
                        "0.0432536000, 0.0493090000, 0.0626571000, 0.0903421000, 0.1552930000, 0.3271220000, 0.8044960000", \
                        "0.0432601000, 0.0493325000, 0.0626593000, 0.0903204000, 0.1552540000, 0.3279920000, 0.8054140000", \
                        "0.0432711000, 0.0493114000, 0.0626576000, 0.0903366000, 0.1552900000, 0.3276560000, 0.8054470000", \
                        "0.0432746000, 0.0493369000, 0.0626611000, 0.0903445000, 0.1552450000, 0.3279550000, 0.8040610000", \
                        "0.0432793000, 0.0493267000, 0.0626745000, 0.0903317000, 0.1551210000, 0.3274400000, 0.8039390000", \
                        "0.0432775000, 0.0493506000, 0.0626709000, 0.0903199000, 0.1552450000, 0.3270310000, 0.8050640000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0421096000, 0.0516325000, 0.0752563000, 0.1354900000, 0.3008660000, 0.7449040000, 1.9208800000", \
                        "0.0421250000, 0.0516293000, 0.0752610000, 0.1355460000, 0.3008730000, 0.7448330000, 1.9207700000", \
                        "0.0421144000, 0.0516333000, 0.0752647000, 0.1355560000, 0.3008750000, 0.7447430000, 1.9209400000", \
                        "0.0420828000, 0.0516473000, 0.0752277000, 0.1354990000, 0.3008770000, 0.7445840000, 1.9209000000", \
                        "0.0421189000, 0.0516428000, 0.0752744000, 0.1355590000, 0.3008790000, 0.7448580000, 1.9208700000", \
                        "0.0421706000, 0.0516800000, 0.0752695000, 0.1356030000, 0.3008860000, 0.7447750000, 1.9209400000", \
                        "0.0422070000, 0.0517135000, 0.0753374000, 0.1355690000, 0.3009060000, 0.7447480000, 1.9208800000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.2075060000, 0.2182890000, 0.2408470000, 0.2847060000, 0.3585100000, 0.5076720000, 0.8747550000", \
                        "0.2123960000, 0.2231490000, 0.2457260000, 0.2895810000, 0.3634430000, 0.5126380000, 0.8796610000", \
                        "0.2247730000, 0.2355400000, 0.2581320000, 0.3019520000, 0.3758390000, 0.5251690000, 0.8921190000", \
                        "0.2556400000, 0.2664290000, 0.2889530000, 0.3327390000, 0.4066390000, 0.5561850000, 0.9230140000", \
                        "0.3304120000, 0.3411240000, 0.3635500000, 0.4071930000, 0.4810890000, 0.6310270000, 0.9973970000", \
                        "0.4973560000, 0.5090460000, 0.5328670000, 0.5778340000, 0.6519750000, 0.8014220000, 1.1672200000", \
                        "0.7821140000, 0.7973850000, 0.8289180000, 0.8864060000, 0.9688300000, 1.1179500000, 1.4835400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0467271000, 0.0536185000, 0.0693071000, 0.0991709000, 0.1608490000, 0.3366740000, 0.8046090000", \
                        "0.0467446000, 0.0536566000, 0.0694555000, 0.0991885000, 0.1609370000, 0.3364720000, 0.8045270000", \
                        "0.0467681000, 0.0536778000, 0.0693390000, 0.0992311000, 0.1610950000, 0.3365360000, 0.8044660000", \
                        "0.0467381000, 0.0536642000, 0.0694444000, 0.0992885000, 0.1615540000, 0.3362790000, 0.8042850000", \
                        "0.0465586000, 0.0534423000, 0.0693047000, 0.0992809000, 0.1632360000, 0.3352770000, 0.8033720000", \
                        "0.0537141000, 0.0603962000, 0.0751965000, 0.1028830000, 0.1664170000, 0.3313170000, 0.8027680000", \
                        "0.0779673000, 0.0864544000, 0.1046130000, 0.1335580000, 0.1815400000, 0.3261430000, 0.8029110000");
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
                    values("0.0284804280, 0.0272595618, 0.0239519070, 0.0148901562, -0.0095763060, -0.0746499060, -0.2470561920", \
                        "0.0284847390, 0.0272613528, 0.0239502780, 0.0148879872, -0.0095824350, -0.0746617950, -0.2470682610", \
                        "0.0284889870, 0.0272681208, 0.0239538060, 0.0148915152, -0.0095726070, -0.0746649270, -0.2470704930", \
                        "0.0284535990, 0.0272284128, 0.0239162580, 0.0148582872, -0.0096049350, -0.0746990550, -0.2471001210", \
                        "0.0283904010, 0.0271684548, 0.0238534200, 0.0147878892, -0.0096742530, -0.0747748530, -0.2471814990", \
                        "0.0283117410, 0.0270878148, 0.0237720600, 0.0147072492, -0.0097602930, -0.0748540530, -0.2472626790", \
                        "0.0282273120, 0.0270033858, 0.0236851110, 0.0146159802, -0.0098639820, -0.0749647620, -0.2473825680");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0330769080, 0.0344365218, 0.0380424870, 0.0475365762, 0.0723636540, 0.1376869140, 0.3103321680", \
                        "0.0330687990, 0.0344278728, 0.0380359980, 0.0475308072, 0.0723463650, 0.1376712450, 0.3103146990", \
                        "0.0330474870, 0.0344085408, 0.0380163060, 0.0475165152, 0.0723302730, 0.1376405730, 0.3102894270", \
                        "0.0330331590, 0.0343927728, 0.0379989180, 0.0474962472, 0.0723170250, 0.1376338050, 0.3102790590", \
                        "0.0330867810, 0.0344456748, 0.0380507400, 0.0475493292, 0.0723636270, 0.1376705070, 0.3103157610", \
                        "0.0331535610, 0.0345131748, 0.0381204000, 0.0476150292, 0.0724331070, 0.1377513270, 0.3103947810", \
                        "0.0332719920, 0.0346296258, 0.0382346910, 0.0477316602, 0.0725533380, 0.1378402380, 0.3104962920");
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
                    values("0.0422259345, 0.0435882933, 0.0472031685, 0.0567026127, 0.0815029155, 0.1467769005, 0.3194154045", \
                        "0.0420827310, 0.0434444148, 0.0470592900, 0.0565558092, 0.0813559770, 0.1466555670, 0.3192922710", \
                        "0.0418755510, 0.0432412398, 0.0468539550, 0.0563505192, 0.0811521720, 0.1464599520, 0.3190962060", \
                        "0.0416445300, 0.0430117038, 0.0466274340, 0.0561211632, 0.0809260110, 0.1462394610, 0.3188752650", \
                        "0.0414647325, 0.0428266413, 0.0464441715, 0.0559279107, 0.0807465285, 0.1460625435, 0.3187010475", \
                        "0.0414197370, 0.0427744458, 0.0463899510, 0.0558650502, 0.0806743980, 0.1460061180, 0.3186662220", \
                        "0.0421570395, 0.0435039633, 0.0470791035, 0.0565589727, 0.0813305205, 0.1466885205, 0.3193832745");
                }
            }
            max_capacitance : 0.1302835473;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.4113560000, 0.4175300000, 0.4303270000, 0.4563490000, 0.5137620000, 0.6574830000, 1.0363700000", \
                        "0.4160280000, 0.4221910000, 0.4349570000, 0.4609890000, 0.5183470000, 0.6621000000, 1.0409700000", \
                        "0.4270360000, 0.4331590000, 0.4459290000, 0.4719510000, 0.5293610000, 0.6730730000, 1.0519500000", \
                        "0.4522810000, 0.4584320000, 0.4712090000, 0.4972460000, 0.5546150000, 0.6983930000, 1.0772700000", \
                        "0.4993760000, 0.5055440000, 0.5183180000, 0.5443300000, 0.6017320000, 0.7454630000, 1.1243200000", \
                        "0.5637270000, 0.5698940000, 0.5826780000, 0.6086960000, 0.6661340000, 0.8098430000, 1.1887200000", \
                        "0.6375300000, 0.6436940000, 0.6564710000, 0.6824800000, 0.7399350000, 0.8836710000, 1.2623200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.4925480000, 0.5005020000, 0.5195300000, 0.5665600000, 0.6884270000, 1.0071700000, 1.8481300000", \
                        "0.4971840000, 0.5051360000, 0.5241860000, 0.5711720000, 0.6930340000, 1.0118500000, 1.8528300000", \
                        "0.5080110000, 0.5159780000, 0.5350170000, 0.5820900000, 0.7038740000, 1.0226200000, 1.8635600000", \
                        "0.5330080000, 0.5409770000, 0.5600240000, 0.6070510000, 0.7289100000, 1.0475500000, 1.8886900000", \
                        "0.5788810000, 0.5868440000, 0.6058920000, 0.6529470000, 0.7747360000, 1.0934800000, 1.9345200000", \
                        "0.6404880000, 0.6484510000, 0.6675020000, 0.7145440000, 0.8363170000, 1.1552200000, 1.9961700000", \
                        "0.7095940000, 0.7175620000, 0.7366100000, 0.7836700000, 0.9055020000, 1.2243200000, 2.0651400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0231413000, 0.0270776000, 0.0370748000, 0.0624436000, 0.1308070000, 0.3220980000, 0.8306260000", \
                        "0.0231119000, 0.0270719000, 0.0370965000, 0.0624261000, 0.1310220000, 0.3222250000, 0.8300620000", \
                        "0.0232144000, 0.0270746000, 0.0370520000, 0.0624717000, 0.1309270000, 0.3224230000, 0.8309600000", \
                        "0.0231872000, 0.0271290000, 0.0370779000, 0.0625426000, 0.1310130000, 0.3225490000, 0.8307300000", \
                        "0.0231368000, 0.0270760000, 0.0370394000, 0.0624485000, 0.1309770000, 0.3221540000, 0.8305840000", \
                        "0.0231193000, 0.0270763000, 0.0370319000, 0.0625462000, 0.1309570000, 0.3223900000, 0.8309430000", \
                        "0.0231513000, 0.0270813000, 0.0370327000, 0.0625700000, 0.1309390000, 0.3223550000, 0.8304080000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0290784000, 0.0370879000, 0.0598099000, 0.1240390000, 0.2968320000, 0.7544340000, 1.9652900000", \
                        "0.0290792000, 0.0370885000, 0.0598055000, 0.1240340000, 0.2968080000, 0.7544580000, 1.9652500000", \
                        "0.0291302000, 0.0371208000, 0.0598097000, 0.1240200000, 0.2968220000, 0.7544240000, 1.9650300000", \
                        "0.0291514000, 0.0370891000, 0.0597920000, 0.1240380000, 0.2967910000, 0.7541540000, 1.9651800000", \
                        "0.0291229000, 0.0370859000, 0.0597904000, 0.1240340000, 0.2967970000, 0.7543150000, 1.9651700000", \
                        "0.0291096000, 0.0371051000, 0.0597923000, 0.1240390000, 0.2968380000, 0.7545090000, 1.9651400000", \
                        "0.0290323000, 0.0370973000, 0.0598045000, 0.1240040000, 0.2968170000, 0.7541420000, 1.9649200000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.2946740000, 0.3028120000, 0.3219650000, 0.3690220000, 0.4909090000, 0.8097020000, 1.6505900000", \
                        "0.2995630000, 0.3076850000, 0.3268700000, 0.3738840000, 0.4958080000, 0.8145930000, 1.6555100000", \
                        "0.3119720000, 0.3201070000, 0.3392710000, 0.3863080000, 0.5082340000, 0.8270320000, 1.6678800000", \
                        "0.3428100000, 0.3509760000, 0.3701270000, 0.4171770000, 0.5390920000, 0.8578900000, 1.6987800000", \
                        "0.4174350000, 0.4255770000, 0.4447850000, 0.4918100000, 0.6137360000, 0.9325240000, 1.7734600000", \
                        "0.5891710000, 0.5973370000, 0.6165040000, 0.6635190000, 0.7853810000, 1.1041400000, 1.9452600000", \
                        "0.8997210000, 0.9087520000, 0.9286480000, 0.9757910000, 1.0976000000, 1.4165700000, 2.2576600000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0304330000, 0.0379639000, 0.0602896000, 0.1241310000, 0.2967130000, 0.7546460000, 1.9653300000", \
                        "0.0304354000, 0.0379587000, 0.0603542000, 0.1241330000, 0.2967140000, 0.7547310000, 1.9652900000", \
                        "0.0305070000, 0.0379745000, 0.0603526000, 0.1241330000, 0.2966880000, 0.7547050000, 1.9652900000", \
                        "0.0304280000, 0.0379987000, 0.0603232000, 0.1241220000, 0.2967170000, 0.7547020000, 1.9653200000", \
                        "0.0304193000, 0.0379582000, 0.0603384000, 0.1241310000, 0.2966640000, 0.7547430000, 1.9652900000", \
                        "0.0308507000, 0.0382686000, 0.0605292000, 0.1241650000, 0.2967130000, 0.7545470000, 1.9653000000", \
                        "0.0355250000, 0.0424541000, 0.0631364000, 0.1252010000, 0.2973490000, 0.7545560000, 1.9652800000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0038897556;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0039314722;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0054686655, 0.0054630990, 0.0054598140, 0.0054593550, 0.0054603225, 0.0054622980, 0.0054652455");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0054499950, -0.0054516870, -0.0054484110, -0.0054488925, -0.0054486090, -0.0054468540, -0.0054433890");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0038480389;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.2156800000, -0.0814030000, 0.2650860000", \
                        "-0.3576700000, -0.2387250000, 0.0613448000", \
                        "-0.4612490000, -0.3501870000, -0.0735550000");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2967180000, 0.4384770000, 0.7162620000", \
                        "0.4237090000, 0.5635350000, 0.8354330000", \
                        "0.5214280000, 0.6567400000, 0.9212230000");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3250160000, 0.8333333333, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        }
}
