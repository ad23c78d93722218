/* al_dfrbp2h_1 at ss_100C_1v60: characterised by alder.liberty from the development netlist cells/al_dfrbp2h_1/al_dfrbp2h_1.spice (not a release view) with ngspice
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
            value : 0.0068152960;
            when : "!RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0104947040;
            when : "!RESET_B&!CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0056876800;
            when : "!RESET_B&CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0058039040;
            when : "!RESET_B&CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0123991200;
            when : "RESET_B&!CLK&!D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0107632160;
            when : "RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0154764160;
            when : "RESET_B&!CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0143617280;
            when : "RESET_B&!CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0153255840;
            when : "RESET_B&CLK&!D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0099076960;
            when : "RESET_B&CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0152621440;
            when : "RESET_B&CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0100244800;
            when : "RESET_B&CLK&D&!Q&Q_N";
        }
        area : 27.5264000000;
        cell_leakage_power : 0.0110268307;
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
            capacitance : 0.0012863094;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0012853500;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0086466560, 0.0085465360, 0.0084132800, 0.0082606240, 0.0082138080, 0.0084444960, 0.0095272640");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0051990320, 0.0051204400, 0.0049567120, 0.0047590320, 0.0046961280, 0.0049687760, 0.0062074720");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012872687;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.3237960000, 4.1666666667, 8.3333333333");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.1353190000, 4.1666666667, 8.3333333333");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0009988625;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009931000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0044564132, 0.0044244368, 0.0043943596, 0.0043662540, 0.0043507268, 0.0043709100, 0.0045790412");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024667056, 0.0024393328, 0.0024136064, 0.0023756460, 0.0023312420, 0.0023334684, 0.0025205504");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0010046250;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.2388960000, 1.0869300000, 1.6531000000", \
                        "-0.1537580000, 0.7035960000, 1.2730100000", \
                        "-0.2398680000, 0.6040630000, 1.1703700000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.0822432000, 0.4931170000, 0.6222300000", \
                        "-0.0476305000, 0.2646310000, 0.3532090000", \
                        "-0.0232032000, 0.2751650000, 0.3562790000");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.0876726000, -0.8157950000, -1.2684600000", \
                        "0.2315870000, -0.5672780000, -1.0961700000", \
                        "0.3006540000, -0.4857610000, -1.0148100000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.0064192000, -0.3735950000, -0.4428490000", \
                        "0.0521803000, -0.2345140000, -0.3073750000", \
                        "0.0224104000, -0.2627790000, -0.3325640000");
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
                    values("0.0107168080, 0.0095466576, 0.0059448464, -0.0051500400, -0.0387592240, -0.1392895920, -0.4393011120", \
                        "0.0107125200, 0.0095385296, 0.0059367184, -0.0051594480, -0.0387670320, -0.1392958000, -0.4393127600", \
                        "0.0106916080, 0.0095164976, 0.0059148464, -0.0051800400, -0.0387868240, -0.1393144720, -0.4393296720", \
                        "0.0107108880, 0.0095375376, 0.0059352464, -0.0051596400, -0.0387675440, -0.1392955120, -0.4393108720", \
                        "0.0107507520, 0.0095746816, 0.0059730304, -0.0051229760, -0.0387300800, -0.1392590080, -0.4392759680", \
                        "0.0107835440, 0.0096082736, 0.0060055024, -0.0050937040, -0.0387027280, -0.1392324560, -0.4392506960", \
                        "0.0108178080, 0.0096415776, 0.0060380064, -0.0050634400, -0.0386769440, -0.1392106720, -0.4392305120");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0119032080, 0.0132245776, 0.0171301264, 0.0286243600, 0.0626412560, 0.1639056080, 0.4660844880", \
                        "0.0119134800, 0.0132335696, 0.0171410384, 0.0286338320, 0.0626521680, 0.1639138000, 0.4660942800", \
                        "0.0118957680, 0.0132152176, 0.0171234864, 0.0286158000, 0.0626339760, 0.1638951280, 0.4660740080", \
                        "0.0118206480, 0.0131410576, 0.0170491664, 0.0285402000, 0.0625564560, 0.1638176080, 0.4659996880", \
                        "0.0117313920, 0.0130498816, 0.0169538304, 0.0284435840, 0.0624601600, 0.1637205120, 0.4659025920", \
                        "0.0116176240, 0.0129332336, 0.0168333424, 0.0283210160, 0.0623391920, 0.1635982640, 0.4657771440", \
                        "0.0114955680, 0.0128076576, 0.0166976864, 0.0281724000, 0.0621968160, 0.1634651680, 0.4656456480");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0125595280, 0.0113729296, 0.0077614224, -0.0033117040, -0.0368838160, -0.1373863440, -0.4373927440", \
                        "0.0124897440, 0.0113085216, 0.0076944224, -0.0033780800, -0.0369503200, -0.1374502560, -0.4374555360", \
                        "0.0123531880, 0.0111657416, 0.0075554504, -0.0035158840, -0.0370897240, -0.1375949080, -0.4375952280", \
                        "0.0122087480, 0.0110168056, 0.0073849944, -0.0036988360, -0.0372609960, -0.1377481160, -0.4377485160", \
                        "0.0119702680, 0.0107488216, 0.0070747064, -0.0040290600, -0.0375462280, -0.1379978120, -0.4379760520", \
                        "0.0118909880, 0.0106343416, 0.0069001624, -0.0042580520, -0.0377754120, -0.1381781640, -0.4381212200", \
                        "0.0126208680, 0.0113149576, 0.0074962984, -0.0037747160, -0.0373703320, -0.1377633080, -0.4376704600");
                }
                related_pin : "RESET_B";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            max_capacitance : 0.1025612592;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.3268360000, 0.3378890000, 0.3629620000, 0.4179050000, 0.5526080000, 0.9376380000, 2.0846900000", \
                        "0.3343120000, 0.3453590000, 0.3704060000, 0.4253680000, 0.5600710000, 0.9450740000, 2.0921300000", \
                        "0.3558450000, 0.3668760000, 0.3919600000, 0.4468810000, 0.5815980000, 0.9666110000, 2.1136700000", \
                        "0.4094560000, 0.4204910000, 0.4455710000, 0.5004980000, 0.6352300000, 1.0202300000, 2.1672900000", \
                        "0.5033570000, 0.5143860000, 0.5394850000, 0.5944520000, 0.7291800000, 1.1141700000, 2.2612400000", \
                        "0.6474850000, 0.6585470000, 0.6836450000, 0.7385970000, 0.8733330000, 1.2583300000, 2.4053900000", \
                        "0.8071690000, 0.8182380000, 0.8433530000, 0.8983140000, 1.0330500000, 1.4180500000, 2.5651200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.2689070000, 0.2817200000, 0.3155650000, 0.4086620000, 0.6789620000, 1.4815800000, 3.8745800000", \
                        "0.2764460000, 0.2892590000, 0.3231230000, 0.4162120000, 0.6865090000, 1.4891100000, 3.8821300000", \
                        "0.2976440000, 0.3104510000, 0.3443170000, 0.4373870000, 0.7077050000, 1.5103100000, 3.9033100000", \
                        "0.3524300000, 0.3652310000, 0.3991060000, 0.4921900000, 0.7624710000, 1.5650900000, 3.9581100000", \
                        "0.4520920000, 0.4648930000, 0.4987590000, 0.5918650000, 0.8621560000, 1.6647800000, 4.0578000000", \
                        "0.6117380000, 0.6245420000, 0.6584370000, 0.7515380000, 1.0218500000, 1.8244900000, 4.2175100000", \
                        "0.8183830000, 0.8312340000, 0.8651370000, 0.9582750000, 1.2287500000, 2.0314800000, 4.4245200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0381251000, 0.0452176000, 0.0643134000, 0.1180720000, 0.2812340000, 0.7892000000, 2.3183800000", \
                        "0.0381283000, 0.0452221000, 0.0643464000, 0.1180860000, 0.2812120000, 0.7891900000, 2.3183800000", \
                        "0.0381277000, 0.0452421000, 0.0643170000, 0.1180890000, 0.2812370000, 0.7892040000, 2.3183900000", \
                        "0.0381433000, 0.0452540000, 0.0643461000, 0.1180970000, 0.2812330000, 0.7891560000, 2.3184100000", \
                        "0.0381578000, 0.0452544000, 0.0643649000, 0.1181000000, 0.2812360000, 0.7892020000, 2.3184000000", \
                        "0.0382054000, 0.0453110000, 0.0644024000, 0.1181020000, 0.2812560000, 0.7891870000, 2.3183900000", \
                        "0.0382607000, 0.0453730000, 0.0644470000, 0.1181240000, 0.2812600000, 0.7891600000, 2.3183800000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0455121000, 0.0593420000, 0.0992424000, 0.2228620000, 0.5992920000, 1.7262900000, 5.0908200000", \
                        "0.0455003000, 0.0593390000, 0.0992550000, 0.2229140000, 0.5992910000, 1.7262900000, 5.0908200000", \
                        "0.0455225000, 0.0593465000, 0.0992555000, 0.2229260000, 0.5992990000, 1.7262800000, 5.0908200000", \
                        "0.0455290000, 0.0593470000, 0.0992610000, 0.2228530000, 0.5992090000, 1.7262800000, 5.0908200000", \
                        "0.0455406000, 0.0593665000, 0.0992697000, 0.2230300000, 0.5992330000, 1.7262800000, 5.0908200000", \
                        "0.0455995000, 0.0594199000, 0.0993080000, 0.2229270000, 0.5992750000, 1.7263300000, 5.0908200000", \
                        "0.0459666000, 0.0597496000, 0.0995655000, 0.2231350000, 0.5993210000, 1.7263300000, 5.0908300000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.2015440000, 0.2135800000, 0.2409530000, 0.3013500000, 0.4370700000, 0.8211490000, 1.9679600000", \
                        "0.2089590000, 0.2210060000, 0.2483870000, 0.3088050000, 0.4445290000, 0.8286180000, 1.9754100000", \
                        "0.2329760000, 0.2450000000, 0.2723650000, 0.3327700000, 0.4684970000, 0.8525900000, 1.9993900000", \
                        "0.3059520000, 0.3179070000, 0.3451350000, 0.4054840000, 0.5412020000, 0.9253240000, 2.0721400000", \
                        "0.5125820000, 0.5249320000, 0.5525220000, 0.6131430000, 0.7488080000, 1.1330700000, 2.2799700000", \
                        "0.9493440000, 0.9673710000, 1.0052900000, 1.0789000000, 1.2166400000, 1.6006700000, 2.7472600000", \
                        "1.7929700000, 1.8210700000, 1.8791500000, 1.9855000000, 2.1278400000, 2.5095400000, 3.6558800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014921800, 0.0044532200, 0.0132901000, 0.0396624000, 0.1183670000, 0.3532510000");
                    values("0.0422059000, 0.0498827000, 0.0706948000, 0.1256420000, 0.2804830000, 0.7864870000, 2.3158500000", \
                        "0.0422200000, 0.0498989000, 0.0706945000, 0.1256390000, 0.2805000000, 0.7865570000, 2.3158400000", \
                        "0.0422137000, 0.0498884000, 0.0707082000, 0.1256290000, 0.2804970000, 0.7864930000, 2.3158600000", \
                        "0.0420952000, 0.0498157000, 0.0706921000, 0.1256040000, 0.2804480000, 0.7864970000, 2.3158600000", \
                        "0.0458077000, 0.0528783000, 0.0726555000, 0.1261320000, 0.2803070000, 0.7865370000, 2.3158500000", \
                        "0.0754753000, 0.0831762000, 0.1027590000, 0.1467120000, 0.2842700000, 0.7870790000, 2.3158400000", \
                        "0.1340680000, 0.1438190000, 0.1684910000, 0.1982310000, 0.2937250000, 0.7878760000, 2.3170800000");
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
                    values("0.0107369680, 0.0096120528, 0.0059070224, -0.0055235760, -0.0399568240, -0.1432499120, -0.4530238320", \
                        "0.0107467600, 0.0096208848, 0.0059188944, -0.0055142640, -0.0399459120, -0.1432422000, -0.4530137200", \
                        "0.0107295280, 0.0096030128, 0.0058999024, -0.0055321360, -0.0399645840, -0.1432608720, -0.4530320720", \
                        "0.0106545680, 0.0095293328, 0.0058263824, -0.0056074160, -0.0400403440, -0.1433359920, -0.4531083120", \
                        "0.0105648160, 0.0094375168, 0.0057340864, -0.0057008320, -0.0401355200, -0.1434326080, -0.4532049280", \
                        "0.0104518640, 0.0093229488, 0.0056167984, -0.0058190800, -0.0402584080, -0.1435588560, -0.4533329360", \
                        "0.0103306080, 0.0092013728, 0.0054939424, -0.0059473760, -0.0403915040, -0.1436973920, -0.4534738720");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0120360080, 0.0134251728, 0.0173806224, 0.0289850640, 0.0635015760, 0.1668009680, 0.4764182480", \
                        "0.0120315600, 0.0134170448, 0.0173726544, 0.0289746960, 0.0634939280, 0.1667947600, 0.4764072400", \
                        "0.0120112880, 0.0133943728, 0.0173509424, 0.0289553840, 0.0634747760, 0.1667760880, 0.4763933680", \
                        "0.0120310480, 0.0134155728, 0.0173708624, 0.0289757840, 0.0634951760, 0.1667993680, 0.4764166480", \
                        "0.0120701120, 0.0134525568, 0.0174088064, 0.0290106880, 0.0635350400, 0.1668478720, 0.4764699520", \
                        "0.0121035440, 0.0134863088, 0.0174411184, 0.0290420400, 0.0635652720, 0.1669000240, 0.4765541040", \
                        "0.0121379680, 0.0135196128, 0.0174733024, 0.0290718240, 0.0635928160, 0.1669445280, 0.4766818080");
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
                    values("0.0138819760, 0.0152597808, 0.0192104304, 0.0308281520, 0.0653691440, 0.1686874160, 0.4783078960", \
                        "0.0138118240, 0.0151950688, 0.0191420384, 0.0307588000, 0.0653009120, 0.1686209440, 0.4782430240", \
                        "0.0136759720, 0.0150539368, 0.0190084264, 0.0306261480, 0.0651644200, 0.1684791720, 0.4781076520", \
                        "0.0135338840, 0.0149142488, 0.0188664984, 0.0304797400, 0.0650154520, 0.1683386840, 0.4779623640", \
                        "0.0133052280, 0.0146740728, 0.0186204024, 0.0302349240, 0.0647850360, 0.1681074680, 0.4777375480", \
                        "0.0132243960, 0.0145724248, 0.0185088344, 0.0301326360, 0.0647019480, 0.1680563800, 0.4777072600", \
                        "0.0139698600, 0.0153007848, 0.0192287144, 0.0308339560, 0.0654271080, 0.1688178600, 0.4785423400");
                }
            }
            max_capacitance : 0.0636200241;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.2911140000, 0.3030200000, 0.3313180000, 0.4088230000, 0.6387850000, 1.3278600000, 3.3936800000", \
                        "0.2986560000, 0.3105580000, 0.3388810000, 0.4163750000, 0.6463280000, 1.3353900000, 3.4012300000", \
                        "0.3198460000, 0.3317480000, 0.3600600000, 0.4375490000, 0.6675210000, 1.3565900000, 3.4224100000", \
                        "0.3746410000, 0.3865300000, 0.4148650000, 0.4923470000, 0.7222970000, 1.4113700000, 3.4772100000", \
                        "0.4743060000, 0.4861940000, 0.5145300000, 0.5920360000, 0.8219740000, 1.5110300000, 3.5768800000", \
                        "0.6339570000, 0.6458480000, 0.6742020000, 0.7517220000, 0.9816490000, 1.6707100000, 3.7365500000", \
                        "0.8406490000, 0.8525540000, 0.8809130000, 0.9584340000, 1.1884100000, 1.8774700000, 3.9433100000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.3598870000, 0.3785560000, 0.4305150000, 0.5813710000, 1.0296600000, 2.3725200000, 6.3983400000", \
                        "0.3673640000, 0.3860270000, 0.4379570000, 0.5888080000, 1.0371200000, 2.3799500000, 6.4057900000", \
                        "0.3889020000, 0.4075330000, 0.4595120000, 0.6103300000, 1.0586500000, 2.4014800000, 6.4273200000", \
                        "0.4425210000, 0.4611540000, 0.5131090000, 0.6639370000, 1.1122700000, 2.4551000000, 6.4809300000", \
                        "0.5364130000, 0.5550440000, 0.6070200000, 0.7578730000, 1.2062000000, 2.5490200000, 6.5748500000", \
                        "0.6805650000, 0.6992030000, 0.7511760000, 0.9020100000, 1.3503500000, 2.6931500000, 6.7190000000", \
                        "0.8402630000, 0.8589000000, 0.9108650000, 1.0617200000, 1.5100400000, 2.8528600000, 6.8787000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0147507000, 0.0258409000, 0.0585161000, 0.1592890000, 0.4656430000, 1.3850900000, 4.1415500000", \
                        "0.0147669000, 0.0258371000, 0.0585140000, 0.1592840000, 0.4656460000, 1.3850900000, 4.1415500000", \
                        "0.0147563000, 0.0258242000, 0.0585221000, 0.1592830000, 0.4656680000, 1.3850800000, 4.1415300000", \
                        "0.0147414000, 0.0258275000, 0.0585329000, 0.1592900000, 0.4657530000, 1.3850900000, 4.1415500000", \
                        "0.0147581000, 0.0258437000, 0.0585045000, 0.1592900000, 0.4657350000, 1.3850900000, 4.1415500000", \
                        "0.0147640000, 0.0258431000, 0.0585227000, 0.1592880000, 0.4656850000, 1.3850600000, 4.1415400000", \
                        "0.0148049000, 0.0258805000, 0.0585489000, 0.1593000000, 0.4656630000, 1.3850500000, 4.1415500000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0233120000, 0.0460268000, 0.1157920000, 0.3257630000, 0.9561300000, 2.8466400000, 8.5150700000", \
                        "0.0233122000, 0.0460269000, 0.1157670000, 0.3256920000, 0.9561110000, 2.8466400000, 8.5150700000", \
                        "0.0233119000, 0.0460283000, 0.1157920000, 0.3256920000, 0.9561320000, 2.8466300000, 8.5150700000", \
                        "0.0232612000, 0.0460271000, 0.1157620000, 0.3257060000, 0.9561130000, 2.8466300000, 8.5150700000", \
                        "0.0233062000, 0.0460112000, 0.1157620000, 0.3257610000, 0.9561140000, 2.8466400000, 8.5150700000", \
                        "0.0232650000, 0.0460058000, 0.1157750000, 0.3257670000, 0.9561060000, 2.8466200000, 8.5150700000", \
                        "0.0232690000, 0.0460322000, 0.1157820000, 0.3257680000, 0.9561240000, 2.8466900000, 8.5150700000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.2354150000, 0.2540940000, 0.3059590000, 0.4569920000, 0.9053490000, 2.2482200000, 6.2740800000", \
                        "0.2428240000, 0.2615180000, 0.3133750000, 0.4644220000, 0.9127810000, 2.2556600000, 6.2814800000", \
                        "0.2668540000, 0.2855310000, 0.3374010000, 0.4884420000, 0.9367910000, 2.2796700000, 6.3055000000", \
                        "0.3398280000, 0.3584960000, 0.4103710000, 0.5613900000, 1.0097300000, 2.3525900000, 6.3784300000", \
                        "0.5471700000, 0.5657790000, 0.6176110000, 0.7686830000, 1.2171500000, 2.5600800000, 6.5859500000", \
                        "0.9907030000, 1.0098100000, 1.0617500000, 1.2132700000, 1.6619900000, 3.0050800000, 7.0310100000", \
                        "1.8469400000, 1.8685400000, 1.9211100000, 2.0729500000, 2.5220600000, 3.8652900000, 7.8913000000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014990900, 0.0044945200, 0.0134753000, 0.0404014000, 0.1211300000, 0.3631690000");
                    values("0.0235730000, 0.0461782000, 0.1159480000, 0.3258930000, 0.9561540000, 2.8466500000, 8.5150700000", \
                        "0.0235728000, 0.0461744000, 0.1159490000, 0.3258450000, 0.9561480000, 2.8466400000, 8.5150700000", \
                        "0.0235698000, 0.0461785000, 0.1159480000, 0.3258960000, 0.9561500000, 2.8466500000, 8.5150700000", \
                        "0.0235789000, 0.0461688000, 0.1159480000, 0.3258520000, 0.9561520000, 2.8466500000, 8.5150700000", \
                        "0.0237593000, 0.0462643000, 0.1159840000, 0.3259200000, 0.9560990000, 2.8466300000, 8.5150700000", \
                        "0.0265614000, 0.0478220000, 0.1166600000, 0.3263500000, 0.9561450000, 2.8466400000, 8.5150700000", \
                        "0.0349112000, 0.0533019000, 0.1181720000, 0.3274630000, 0.9562980000, 2.8466700000, 8.5150700000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0020251187;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0020821062;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0021973840, 0.0021358560, 0.0021176280, 0.0021125160, 0.0021133320, 0.0021164200, 0.0021213400");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0020999120, -0.0021031720, -0.0021064720, -0.0021035760, -0.0021018680, -0.0020998480, -0.0021001720");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0019681312;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.1702530000, 0.6775770000, 1.5618700000", \
                        "-0.6212270000, -0.0752123000, 0.4814230000", \
                        "-0.7735470000, -0.2906510000, 0.1914840000");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.2816880000, 1.0250200000, 1.5413400000", \
                        "0.6889480000, 1.3762000000, 1.8583400000", \
                        "0.8457360000, 1.5015700000, 1.9712700000");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.2832690000, 4.1666666667, 8.3333333333");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        }
}
