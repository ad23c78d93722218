/* al_maj3_1 at tt_025C_1v80: characterised by alder.liberty from the parasitic netlist with ngspice
   (.lib tt, 1.8 V, 25.0 C) on the grid of the kit's sky130_fd_sc_hd__maj3_1.
   Delay 50%-50%, transition 20%-80% (input ramp 0-100% = slew/0.6); internal energy = E(VPWR) - C*VDD^2/2. */
library ("al_maj3_1__tt_025C_1v80") {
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
    cell ("al_maj3_1") {
        leakage_power () {
            value : 0.0027503640;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.0068429700;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.0028526580;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0056812140;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.0043778340;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0083060820;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.0069594480;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0083013300;
            when : "A&B&C";
        }
        area : 10.0096000000;
        cell_leakage_power : 0.0057589875;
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
        pin ("A") {
            capacitance : 0.0036036056;
            direction : "input";
            fall_capacitance : 0.0035981556;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0037572660, 0.0037740870, 0.0037909260, 0.0038009160, 0.0038091870, 0.0038190870, 0.0038237400");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0034430130, -0.0034543440, -0.0034679880, -0.0034835130, -0.0034893270, -0.0034954110, -0.0034993710");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0036090556;
        }
        pin ("B") {
            capacitance : 0.0035447667;
            direction : "input";
            fall_capacitance : 0.0035358194;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0039285180, 0.0039518640, 0.0039740220, 0.0039877830, 0.0039993660, 0.0040112730, 0.0040169970");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0039423420, -0.0039605670, -0.0039791970, -0.0039980430, -0.0040057290, -0.0040129740, -0.0040190670");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0035537139;
        }
        pin ("C") {
            capacitance : 0.0017041458;
            direction : "input";
            fall_capacitance : 0.0017047306;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0016519869, 0.0016530840, 0.0016541820, 0.0016530741, 0.0016524018, 0.0016539417, 0.0016546356");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0008018010, -0.0008044695, -0.0008052165, -0.0008063775, -0.0008049933, -0.0008041500, -0.0008021412");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017035611;
        }
        pin ("Y") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0158359770, 0.0145641366, 0.0112661856, 0.0026211402, -0.0200923470, -0.0796832370, -0.2350132200", \
                        "0.0157242330, 0.0144510696, 0.0111499596, 0.0025096122, -0.0202446810, -0.0797870520, -0.2349502200", \
                        "0.0155592540, 0.0142840656, 0.0109804266, 0.0023410422, -0.0203994540, -0.0799304760, -0.2351492910", \
                        "0.0153964620, 0.0141207426, 0.0108181296, 0.0021725352, -0.0205603920, -0.0800900010, -0.2353062960", \
                        "0.0153072000, 0.0140299866, 0.0107181306, 0.0020583972, -0.0206711550, -0.0801819180, -0.2353894200", \
                        "0.0153752400, 0.0140876226, 0.0107421516, 0.0020456442, -0.0206957700, -0.0801884790, -0.2353823010", \
                        "0.0158987340, 0.0145653696, 0.0111565296, 0.0023877072, -0.0204050880, -0.0799092450, -0.2350994040");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0067731030, 0.0081387756, 0.0116550756, 0.0206414892, 0.0436978260, 0.1035220680, 0.2588508000", \
                        "0.0067660560, 0.0081314316, 0.0116467056, 0.0206386992, 0.0436748760, 0.1033132680, 0.2586384000", \
                        "0.0067290570, 0.0080942526, 0.0116035506, 0.0205871292, 0.0436460760, 0.1033582680, 0.2586798000", \
                        "0.0066210570, 0.0079759026, 0.0114654276, 0.0204316992, 0.0435135960, 0.1032637680, 0.2585898000", \
                        "0.0064772640, 0.0078200676, 0.0112780656, 0.0202174992, 0.0433117260, 0.1030963680, 0.2584503000", \
                        "0.0064357110, 0.0077523606, 0.0111884436, 0.0201002292, 0.0431728560, 0.1029820680, 0.2583720000", \
                        "0.0068386680, 0.0081389916, 0.0115332516, 0.0203915592, 0.0434240460, 0.1032313680, 0.2586474000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0159541110, 0.0146748456, 0.0113634576, 0.0026876052, -0.0200897730, -0.0797163120, -0.2350426680", \
                        "0.0159155820, 0.0146356506, 0.0113197806, 0.0026525682, -0.0201398040, -0.0797201100, -0.2348918640", \
                        "0.0158614200, 0.0145797246, 0.0112634766, 0.0026032752, -0.0201629880, -0.0797175270, -0.2349402030", \
                        "0.0158045670, 0.0145226016, 0.0112080816, 0.0025446402, -0.0202124790, -0.0797594490, -0.2349811440", \
                        "0.0157671450, 0.0144831636, 0.0111607686, 0.0024858612, -0.0202646430, -0.0797943330, -0.2350095570", \
                        "0.0158233140, 0.0144955926, 0.0111513006, 0.0024550812, -0.0202963770, -0.0798016950, -0.2350030320", \
                        "0.0161927190, 0.0148625676, 0.0114612426, 0.0026975952, -0.0200956140, -0.0796044240, -0.2347996680");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0073915200, 0.0087483726, 0.0122421996, 0.0211691592, 0.0441486360, 0.1039450680, 0.2592774000", \
                        "0.0073474740, 0.0087041376, 0.0121956156, 0.0211479192, 0.0441630360, 0.1037911680, 0.2591199000", \
                        "0.0073003590, 0.0086568336, 0.0121464126, 0.0210967092, 0.0441250560, 0.1038280680, 0.2591541000", \
                        "0.0072398070, 0.0085915656, 0.0120713166, 0.0210137292, 0.0440587260, 0.1037875680, 0.2591217000", \
                        "0.0071839620, 0.0085276836, 0.0119884986, 0.0209176092, 0.0439914060, 0.1037623680, 0.2591154000", \
                        "0.0071860590, 0.0085158396, 0.0119507706, 0.0208615392, 0.0439291260, 0.1037299680, 0.2591136000", \
                        "0.0075363570, 0.0088336386, 0.0122374476, 0.0211046292, 0.0441407160, 0.1039486680, 0.2593647000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0126305280, 0.0113655006, 0.0080881686, -0.0004982148, -0.0231440310, -0.0826323570, -0.2378909880", \
                        "0.0125444880, 0.0112786326, 0.0080005446, -0.0005842548, -0.0232535700, -0.0827371710, -0.2379208410", \
                        "0.0124085880, 0.0111415266, 0.0078618006, -0.0007241148, -0.0233919000, -0.0828772920, -0.2380849200", \
                        "0.0122782320, 0.0110105766, 0.0077283306, -0.0008668458, -0.0235353510, -0.0830184750, -0.2382228630", \
                        "0.0122323320, 0.0109597896, 0.0076616406, -0.0009608328, -0.0236340270, -0.0830947500, -0.2382813540", \
                        "0.0124155090, 0.0111031776, 0.0077505606, -0.0009215748, -0.0236155410, -0.0830443320, -0.2381947020", \
                        "0.0131156010, 0.0117679356, 0.0083449296, -0.0004261968, -0.0231872130, -0.0826204140, -0.2377402110");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0084170070, 0.0097985826, 0.0133522146, 0.0224081892, 0.0455451660, 0.1053760680, 0.2607219000", \
                        "0.0084198600, 0.0098008866, 0.0133524846, 0.0224083692, 0.0455277960, 0.1052464680, 0.2605950000", \
                        "0.0084025800, 0.0097798086, 0.0133173846, 0.0223570692, 0.0454980960, 0.1053076680, 0.2606652000", \
                        "0.0083091870, 0.0096681366, 0.0131730246, 0.0221791392, 0.0453288060, 0.1051474680, 0.2605284000", \
                        "0.0082266120, 0.0095691366, 0.0130330746, 0.0219974292, 0.0451529460, 0.1050313680, 0.2604564000", \
                        "0.0083027790, 0.0096218226, 0.0130504446, 0.0219687192, 0.0450829260, 0.1049773680, 0.2604555000", \
                        "0.0089182890, 0.0102044916, 0.0135860346, 0.0224349192, 0.0454834260, 0.1053553680, 0.2608677000");
                }
            }
            max_capacitance : 0.1212610611;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.2721230000, 0.2816840000, 0.3013020000, 0.3384180000, 0.4082910000, 0.5513420000, 0.8953330000", \
                        "0.2744310000, 0.2839780000, 0.3035800000, 0.3407270000, 0.4106130000, 0.5550200000, 0.8989010000", \
                        "0.2823030000, 0.2918140000, 0.3113800000, 0.3485090000, 0.4184440000, 0.5626720000, 0.9065600000", \
                        "0.3067470000, 0.3162550000, 0.3357950000, 0.3728810000, 0.4428730000, 0.5873010000, 0.9312050000", \
                        "0.3724800000, 0.3819790000, 0.4015720000, 0.4386390000, 0.5087220000, 0.6532510000, 0.9971690000", \
                        "0.5300930000, 0.5399450000, 0.5599210000, 0.5974900000, 0.6678540000, 0.8125450000, 1.1565000000", \
                        "0.8104200000, 0.8229940000, 0.8480180000, 0.8923450000, 0.9691910000, 1.1188100000, 1.4651500000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.1000610000, 0.1093120000, 0.1306370000, 0.1800480000, 0.3014090000, 0.6142790000, 1.4276900000", \
                        "0.1047100000, 0.1139600000, 0.1352740000, 0.1846770000, 0.3059760000, 0.6179400000, 1.4313600000", \
                        "0.1136610000, 0.1229000000, 0.1441780000, 0.1935660000, 0.3151800000, 0.6279980000, 1.4414500000", \
                        "0.1354250000, 0.1439120000, 0.1638540000, 0.2117560000, 0.3331130000, 0.6462460000, 1.4597600000", \
                        "0.1740640000, 0.1828790000, 0.2032430000, 0.2516080000, 0.3726190000, 0.6855600000, 1.4990900000", \
                        "0.2167690000, 0.2264710000, 0.2478890000, 0.2965510000, 0.4179350000, 0.7314780000, 1.5450400000", \
                        "0.2395450000, 0.2515700000, 0.2763750000, 0.3272910000, 0.4485150000, 0.7618740000, 1.5762800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0481941000, 0.0535453000, 0.0678253000, 0.0993327000, 0.1664680000, 0.3277880000, 0.7614610000", \
                        "0.0481870000, 0.0535399000, 0.0678292000, 0.0993401000, 0.1664710000, 0.3277300000, 0.7614550000", \
                        "0.0481988000, 0.0535581000, 0.0678282000, 0.0993501000, 0.1665220000, 0.3277580000, 0.7614540000", \
                        "0.0482719000, 0.0536299000, 0.0678019000, 0.0993615000, 0.1666020000, 0.3277200000, 0.7614470000", \
                        "0.0486227000, 0.0540619000, 0.0677770000, 0.0993289000, 0.1665560000, 0.3275940000, 0.7614060000", \
                        "0.0521914000, 0.0573608000, 0.0708072000, 0.1029300000, 0.1702470000, 0.3294100000, 0.7618300000", \
                        "0.0715153000, 0.0773541000, 0.0890829000, 0.1131360000, 0.1811240000, 0.3440210000, 0.7712970000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0370364000, 0.0462418000, 0.0700407000, 0.1332320000, 0.3030970000, 0.7506190000, 1.9161300000", \
                        "0.0370300000, 0.0462407000, 0.0700433000, 0.1332320000, 0.3030810000, 0.7505710000, 1.9160700000", \
                        "0.0370104000, 0.0462310000, 0.0700458000, 0.1332420000, 0.3030760000, 0.7505510000, 1.9160200000", \
                        "0.0374270000, 0.0466231000, 0.0702990000, 0.1333670000, 0.3030360000, 0.7505470000, 1.9160200000", \
                        "0.0411544000, 0.0504314000, 0.0737714000, 0.1358960000, 0.3037580000, 0.7505220000, 1.9160100000", \
                        "0.0476898000, 0.0561407000, 0.0790215000, 0.1392160000, 0.3064000000, 0.7517330000, 1.9160300000", \
                        "0.0605755000, 0.0695108000, 0.0908382000, 0.1474180000, 0.3086630000, 0.7532090000, 1.9177700000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.2669870000, 0.2765470000, 0.2961880000, 0.3332910000, 0.4029540000, 0.5468680000, 0.8910390000", \
                        "0.2719670000, 0.2815220000, 0.3011420000, 0.3383090000, 0.4081910000, 0.5522540000, 0.8964600000", \
                        "0.2837670000, 0.2933060000, 0.3129280000, 0.3501320000, 0.4201830000, 0.5645480000, 0.9087990000", \
                        "0.3095790000, 0.3191180000, 0.3387380000, 0.3759700000, 0.4462000000, 0.5910290000, 0.9353620000", \
                        "0.3682190000, 0.3777580000, 0.3973330000, 0.4346160000, 0.5049240000, 0.6498220000, 0.9941990000", \
                        "0.4984800000, 0.5084260000, 0.5287610000, 0.5668900000, 0.6377990000, 0.7829620000, 1.1273600000", \
                        "0.7408950000, 0.7525010000, 0.7759740000, 0.8189130000, 0.8960250000, 1.0463900000, 1.3926600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0997796000, 0.1084190000, 0.1286950000, 0.1770700000, 0.2982150000, 0.6111900000, 1.4247300000", \
                        "0.1043180000, 0.1129570000, 0.1332270000, 0.1815840000, 0.3026440000, 0.6147890000, 1.4283500000", \
                        "0.1136120000, 0.1222520000, 0.1425120000, 0.1908760000, 0.3122190000, 0.6251190000, 1.4387000000", \
                        "0.1332250000, 0.1418310000, 0.1620130000, 0.2102880000, 0.3317200000, 0.6449100000, 1.4585600000", \
                        "0.1677670000, 0.1767310000, 0.1973560000, 0.2458850000, 0.3673790000, 0.6807760000, 1.4945800000", \
                        "0.2094630000, 0.2194170000, 0.2413690000, 0.2906790000, 0.4123010000, 0.7260470000, 1.5400300000", \
                        "0.2334730000, 0.2458380000, 0.2714100000, 0.3237540000, 0.4457740000, 0.7593820000, 1.5738000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0481896000, 0.0535407000, 0.0655602000, 0.0924487000, 0.1552990000, 0.3164060000, 0.7571800000", \
                        "0.0481924000, 0.0535419000, 0.0655677000, 0.0924563000, 0.1553120000, 0.3164070000, 0.7571300000", \
                        "0.0482020000, 0.0535601000, 0.0655949000, 0.0925035000, 0.1553530000, 0.3163670000, 0.7571430000", \
                        "0.0482775000, 0.0536304000, 0.0657010000, 0.0926000000, 0.1554670000, 0.3163800000, 0.7571450000", \
                        "0.0486773000, 0.0540960000, 0.0662468000, 0.0930840000, 0.1556800000, 0.3164020000, 0.7571270000", \
                        "0.0522745000, 0.0576760000, 0.0693980000, 0.0955482000, 0.1568800000, 0.3169030000, 0.7572180000", \
                        "0.0639756000, 0.0697941000, 0.0823409000, 0.1092330000, 0.1706650000, 0.3267110000, 0.7602560000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0350594000, 0.0442325000, 0.0682318000, 0.1323200000, 0.3031000000, 0.7505930000, 1.9161100000", \
                        "0.0350615000, 0.0442226000, 0.0682250000, 0.1323120000, 0.3030740000, 0.7505600000, 1.9160400000", \
                        "0.0350572000, 0.0442150000, 0.0682272000, 0.1322960000, 0.3030730000, 0.7505510000, 1.9160100000", \
                        "0.0351997000, 0.0442991000, 0.0682462000, 0.1322930000, 0.3030850000, 0.7505390000, 1.9160100000", \
                        "0.0382684000, 0.0469419000, 0.0699939000, 0.1331000000, 0.3032420000, 0.7505370000, 1.9160200000", \
                        "0.0450616000, 0.0532608000, 0.0749077000, 0.1352800000, 0.3040070000, 0.7508670000, 1.9160400000", \
                        "0.0583392000, 0.0664573000, 0.0864092000, 0.1421110000, 0.3054070000, 0.7514700000, 1.9165400000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.2360820000, 0.2455010000, 0.2649770000, 0.3020130000, 0.3718680000, 0.5162620000, 0.8622280000", \
                        "0.2398300000, 0.2492350000, 0.2686850000, 0.3057790000, 0.3757660000, 0.5201470000, 0.8657290000", \
                        "0.2497250000, 0.2591050000, 0.2785330000, 0.3156180000, 0.3856990000, 0.5301720000, 0.8753180000", \
                        "0.2764300000, 0.2858090000, 0.3052190000, 0.3422840000, 0.4124310000, 0.5571610000, 0.9025590000", \
                        "0.3439070000, 0.3532730000, 0.3726830000, 0.4097370000, 0.4799920000, 0.6248510000, 0.9709480000", \
                        "0.4993610000, 0.5092390000, 0.5294170000, 0.5673120000, 0.6381140000, 0.7832970000, 1.1273800000", \
                        "0.7669370000, 0.7794760000, 0.8048170000, 0.8496440000, 0.9271660000, 1.0774100000, 1.4240200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0941245000, 0.1034240000, 0.1247970000, 0.1741220000, 0.2952700000, 0.6079700000, 1.4214200000", \
                        "0.0985758000, 0.1078710000, 0.1292260000, 0.1785980000, 0.2998890000, 0.6121730000, 1.4256400000", \
                        "0.1087950000, 0.1180600000, 0.1393380000, 0.1886610000, 0.3101800000, 0.6230260000, 1.4365400000", \
                        "0.1317140000, 0.1409080000, 0.1620630000, 0.2112820000, 0.3329620000, 0.6461510000, 1.4597800000", \
                        "0.1674630000, 0.1771260000, 0.1989190000, 0.2487580000, 0.3705650000, 0.6839920000, 1.4978100000", \
                        "0.2058730000, 0.2169110000, 0.2404690000, 0.2912960000, 0.4135320000, 0.7276300000, 1.5415900000", \
                        "0.2208870000, 0.2351860000, 0.2639060000, 0.3191820000, 0.4420130000, 0.7556240000, 1.5706100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0468201000, 0.0535071000, 0.0688377000, 0.1009060000, 0.1678430000, 0.3284510000, 0.7616590000", \
                        "0.0468218000, 0.0535078000, 0.0688461000, 0.1009200000, 0.1678740000, 0.3284110000, 0.7616450000", \
                        "0.0468310000, 0.0535253000, 0.0688753000, 0.1009550000, 0.1679310000, 0.3284860000, 0.7616530000", \
                        "0.0469262000, 0.0536268000, 0.0689791000, 0.1010770000, 0.1680170000, 0.3284940000, 0.7616500000", \
                        "0.0473627000, 0.0540457000, 0.0695047000, 0.1015950000, 0.1683060000, 0.3284450000, 0.7616510000", \
                        "0.0546285000, 0.0612623000, 0.0760471000, 0.1070160000, 0.1716810000, 0.3298450000, 0.7619720000", \
                        "0.0736523000, 0.0812521000, 0.0980637000, 0.1313900000, 0.1936940000, 0.3447130000, 0.7681490000");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0372953000, 0.0464620000, 0.0701909000, 0.1333070000, 0.3029570000, 0.7502650000, 1.9157700000", \
                        "0.0372927000, 0.0464636000, 0.0701974000, 0.1333180000, 0.3029490000, 0.7502570000, 1.9157700000", \
                        "0.0373017000, 0.0464881000, 0.0702419000, 0.1333450000, 0.3029720000, 0.7502640000, 1.9157700000", \
                        "0.0377275000, 0.0469156000, 0.0705299000, 0.1334780000, 0.3029730000, 0.7502490000, 1.9157700000", \
                        "0.0424909000, 0.0511290000, 0.0736214000, 0.1353910000, 0.3034330000, 0.7502530000, 1.9157700000", \
                        "0.0526537000, 0.0603355000, 0.0805712000, 0.1389410000, 0.3053320000, 0.7511210000, 1.9157600000", \
                        "0.0699447000, 0.0783407000, 0.0974071000, 0.1490950000, 0.3076980000, 0.7521600000, 1.9169900000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
