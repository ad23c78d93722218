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
            value : 0.0027252360;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.0028221660;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.0028542960;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0044024940;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.0028362600;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0083084040;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.0045053640;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0083011680;
            when : "A&B&C";
        }
        area : 10.0096000000;
        cell_leakage_power : 0.0045944235;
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
            capacitance : 0.0030691500;
            direction : "input";
            fall_capacitance : 0.0030558000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0041689440, 0.0041825880, 0.0041955300, 0.0041996160, 0.0042042330, 0.0042128010, 0.0042155100");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0038539800, -0.0038643480, -0.0038741940, -0.0038864250, -0.0038875140, -0.0038917890, -0.0038946510");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030825000;
        }
        pin ("B") {
            capacitance : 0.0031018444;
            direction : "input";
            fall_capacitance : 0.0030878722;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0043157250, 0.0043329060, 0.0043463430, 0.0043495020, 0.0043540470, 0.0043620300, 0.0043638750");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0043249050, -0.0043368840, -0.0043462620, -0.0043567470, -0.0043561710, -0.0043592760, -0.0043625340");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0031158167;
        }
        pin ("C") {
            capacitance : 0.0014389000;
            direction : "input";
            fall_capacitance : 0.0014393222;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0017180352, 0.0017199954, 0.0017215308, 0.0017199054, 0.0017191611, 0.0017213580, 0.0017219403");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0008754237, -0.0008783190, -0.0008791038, -0.0008807715, -0.0008787879, -0.0008780238, -0.0008761374");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0014384778;
        }
        pin ("Y") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0157797090, 0.0145098576, 0.0112266756, 0.0026179362, -0.0200350710, -0.0795988890, -0.2349659160", \
                        "0.0156499830, 0.0143780526, 0.0110912706, 0.0024876072, -0.0202231170, -0.0797306310, -0.2348744760", \
                        "0.0154586610, 0.0141835896, 0.0108928116, 0.0022895352, -0.0204094800, -0.0799095690, -0.2351251350", \
                        "0.0152651250, 0.0139897206, 0.0107007966, 0.0020892222, -0.0206019900, -0.0801089370, -0.2353208580", \
                        "0.0151494840, 0.0138706416, 0.0105734646, 0.0019476072, -0.0207415980, -0.0802267650, -0.2354264550", \
                        "0.0152052930, 0.0139147776, 0.0105623586, 0.0019016082, -0.0207992160, -0.0802582920, -0.2354368680", \
                        "0.0157165920, 0.0143661006, 0.0109484406, 0.0021934332, -0.0205629660, -0.0800265240, -0.2351894580");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0076338180, 0.0090183186, 0.0125732736, 0.0216253692, 0.0447438060, 0.1046029680, 0.2599443000", \
                        "0.0076151700, 0.0089994456, 0.0125536896, 0.0216106992, 0.0446982660, 0.1043644680, 0.2597004000", \
                        "0.0075627270, 0.0089469396, 0.0124964676, 0.0215434692, 0.0446600160, 0.1043797680, 0.2597130000", \
                        "0.0074365200, 0.0088097886, 0.0123332526, 0.0213564492, 0.0445047660, 0.1043005680, 0.2596437000", \
                        "0.0072645750, 0.0086197176, 0.0121006566, 0.0210883392, 0.0442444860, 0.1040809680, 0.2594628000", \
                        "0.0071907930, 0.0085151826, 0.0119709036, 0.0209189592, 0.0440453160, 0.1039144680, 0.2593476000", \
                        "0.0075711690, 0.0088769196, 0.0122812866, 0.0211642092, 0.0442416960, 0.1041088680, 0.2595789000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0160800840, 0.0148020516, 0.0115041996, 0.0028673802, -0.0198453870, -0.0794503890, -0.2348222670", \
                        "0.0159918030, 0.0147124926, 0.0114102936, 0.0027810792, -0.0199653030, -0.0795028590, -0.2346670980", \
                        "0.0158659560, 0.0145839366, 0.0112796046, 0.0026566902, -0.0200676240, -0.0795993030, -0.2348280630", \
                        "0.0157360590, 0.0144536616, 0.0111518136, 0.0025226172, -0.0201944700, -0.0797268060, -0.2349524970", \
                        "0.0156474450, 0.0143618976, 0.0110527236, 0.0024074802, -0.0203048100, -0.0798149160, -0.2350291050", \
                        "0.0156383190, 0.0143351496, 0.0110088036, 0.0023334372, -0.0203813100, -0.0798569910, -0.2350497510", \
                        "0.0160442100, 0.0147030516, 0.0112955256, 0.0025458192, -0.0202145040, -0.0796878180, -0.2348631000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0082689210, 0.0096451506, 0.0131784246, 0.0221756292, 0.0452237760, 0.1050547680, 0.2603961000", \
                        "0.0082172520, 0.0095932296, 0.0131246946, 0.0221426892, 0.0452077560, 0.1048648680, 0.2602008000", \
                        "0.0081497880, 0.0095257926, 0.0130554846, 0.0220692492, 0.0451547460, 0.1048585680, 0.2601945000", \
                        "0.0080464410, 0.0094165686, 0.0129311946, 0.0219327192, 0.0450523260, 0.1048324680, 0.2601819000", \
                        "0.0079275240, 0.0092838726, 0.0127701846, 0.0217514592, 0.0448834860, 0.1047055680, 0.2600874000", \
                        "0.0078723000, 0.0092097126, 0.0126645246, 0.0216118692, 0.0447353460, 0.1045975680, 0.2600253000", \
                        "0.0081845820, 0.0094958766, 0.0129086046, 0.0218013192, 0.0448831260, 0.1047523680, 0.2602233000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0122000400, 0.0109361916, 0.0076737276, -0.0008747928, -0.0234670680, -0.0829233810, -0.2381872860", \
                        "0.0121117410, 0.0108466956, 0.0075831336, -0.0009632538, -0.0235864170, -0.0830354850, -0.2381959980", \
                        "0.0119701890, 0.0107032716, 0.0074369556, -0.0011098998, -0.0237290040, -0.0831799980, -0.2383723890", \
                        "0.0118314180, 0.0105636906, 0.0072955656, -0.0012619638, -0.0238820580, -0.0833325390, -0.2385213480", \
                        "0.0117789300, 0.0105069636, 0.0072225756, -0.0013673358, -0.0239943330, -0.0834197220, -0.2385887130", \
                        "0.0119546370, 0.0106394526, 0.0073001556, -0.0013498488, -0.0240012450, -0.0833882940, -0.2385142020", \
                        "0.0126993150, 0.0113317416, 0.0078921576, -0.0008714088, -0.0235981980, -0.0829877400, -0.2380750830");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0093750480, 0.0107752986, 0.0143693046, 0.0234870192, 0.0466712460, 0.1065334680, 0.2618919000", \
                        "0.0093777660, 0.0107775306, 0.0143692146, 0.0234903492, 0.0466638660, 0.1063939680, 0.2617560000", \
                        "0.0093586410, 0.0107555616, 0.0143326746, 0.0234334692, 0.0466307460, 0.1064623680, 0.2618361000", \
                        "0.0092628360, 0.0106376976, 0.0141730146, 0.0232313292, 0.0464430060, 0.1063066680, 0.2617083000", \
                        "0.0091708290, 0.0105229026, 0.0140078646, 0.0230166792, 0.0462285360, 0.1061617680, 0.2616192000", \
                        "0.0092372760, 0.0105644916, 0.0140057946, 0.0229530492, 0.0461164860, 0.1060699680, 0.2615922000", \
                        "0.0098440020, 0.0111294396, 0.0145193346, 0.0233890092, 0.0464754060, 0.1064020680, 0.2619684000");
                }
            }
            max_capacitance : 0.1212622649;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.2839450000, 0.2938890000, 0.3140760000, 0.3519070000, 0.4226440000, 0.5665100000, 0.9109650000", \
                        "0.2857790000, 0.2956930000, 0.3158630000, 0.3537070000, 0.4244340000, 0.5696820000, 0.9140590000", \
                        "0.2930370000, 0.3028980000, 0.3229960000, 0.3608150000, 0.4315760000, 0.5766390000, 0.9210360000", \
                        "0.3168210000, 0.3266670000, 0.3467240000, 0.3844880000, 0.4552690000, 0.6005380000, 0.9449520000", \
                        "0.3821110000, 0.3919320000, 0.4119570000, 0.4497150000, 0.5205730000, 0.6659340000, 1.0103700000", \
                        "0.5401310000, 0.5502460000, 0.5705270000, 0.6085850000, 0.6796670000, 0.8251870000, 1.1696800000", \
                        "0.8236310000, 0.8364690000, 0.8619050000, 0.9066950000, 0.9839950000, 1.1342900000, 1.4811200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.1030550000, 0.1126110000, 0.1344080000, 0.1844060000, 0.3062680000, 0.6193910000, 1.4328700000", \
                        "0.1077220000, 0.1172770000, 0.1390640000, 0.1890550000, 0.3108170000, 0.6230200000, 1.4365100000", \
                        "0.1166880000, 0.1262370000, 0.1479940000, 0.1979650000, 0.3200370000, 0.6330450000, 1.4465700000", \
                        "0.1387520000, 0.1475090000, 0.1678330000, 0.2161420000, 0.3379230000, 0.6513170000, 1.4649200000", \
                        "0.1779680000, 0.1870150000, 0.2077460000, 0.2565360000, 0.3779340000, 0.6911480000, 1.5048200000", \
                        "0.2217360000, 0.2316390000, 0.2533270000, 0.3022760000, 0.4240400000, 0.7380080000, 1.5517900000", \
                        "0.2461730000, 0.2585190000, 0.2837060000, 0.3347700000, 0.4560270000, 0.7696220000, 1.5844300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0516255000, 0.0569692000, 0.0709112000, 0.1024350000, 0.1697150000, 0.3312600000, 0.7650280000", \
                        "0.0516203000, 0.0569631000, 0.0709096000, 0.1024370000, 0.1697270000, 0.3312940000, 0.7650300000", \
                        "0.0516307000, 0.0569782000, 0.0709127000, 0.1024510000, 0.1697390000, 0.3312400000, 0.7650190000", \
                        "0.0516975000, 0.0570484000, 0.0709044000, 0.1024760000, 0.1698410000, 0.3312300000, 0.7650160000", \
                        "0.0519902000, 0.0574853000, 0.0708677000, 0.1024970000, 0.1697210000, 0.3310900000, 0.7649790000", \
                        "0.0554923000, 0.0604607000, 0.0745567000, 0.1062620000, 0.1733160000, 0.3327100000, 0.7653550000", \
                        "0.0772511000, 0.0829461000, 0.0945161000, 0.1181080000, 0.1850370000, 0.3482780000, 0.7753300000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0366693000, 0.0459128000, 0.0697518000, 0.1329500000, 0.3026430000, 0.7501570000, 1.9156600000", \
                        "0.0366626000, 0.0459070000, 0.0697532000, 0.1329540000, 0.3026340000, 0.7501170000, 1.9155900000", \
                        "0.0366459000, 0.0459036000, 0.0697519000, 0.1329680000, 0.3026320000, 0.7500960000, 1.9155700000", \
                        "0.0369928000, 0.0462302000, 0.0699787000, 0.1330810000, 0.3026760000, 0.7500890000, 1.9155600000", \
                        "0.0408637000, 0.0499248000, 0.0734963000, 0.1357810000, 0.3033970000, 0.7501150000, 1.9155600000", \
                        "0.0471482000, 0.0563280000, 0.0788111000, 0.1391600000, 0.3064780000, 0.7515380000, 1.9156400000", \
                        "0.0618314000, 0.0703491000, 0.0912839000, 0.1476780000, 0.3088040000, 0.7533470000, 1.9176700000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.2861710000, 0.2961090000, 0.3163130000, 0.3541440000, 0.4247240000, 0.5693010000, 0.9139110000", \
                        "0.2899300000, 0.2998530000, 0.3200470000, 0.3579260000, 0.4286570000, 0.5737090000, 0.9183710000", \
                        "0.3000370000, 0.3099250000, 0.3300810000, 0.3679890000, 0.4388480000, 0.5840370000, 0.9287520000", \
                        "0.3241470000, 0.3340250000, 0.3541710000, 0.3920670000, 0.4630780000, 0.6086970000, 0.9535060000", \
                        "0.3816590000, 0.3915140000, 0.4116270000, 0.4495290000, 0.5206250000, 0.6663190000, 1.0111800000", \
                        "0.5117730000, 0.5220730000, 0.5429380000, 0.5815390000, 0.6531830000, 0.7991630000, 1.1440700000", \
                        "0.7546650000, 0.7665300000, 0.7903620000, 0.8338840000, 0.9116750000, 1.0631500000, 1.4106700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.1045100000, 0.1134270000, 0.1341250000, 0.1830260000, 0.3046350000, 0.6178350000, 1.4314200000", \
                        "0.1090550000, 0.1179710000, 0.1386630000, 0.1875470000, 0.3090230000, 0.6213970000, 1.4349900000", \
                        "0.1183330000, 0.1272520000, 0.1479360000, 0.1968200000, 0.3185770000, 0.6316250000, 1.4452500000", \
                        "0.1378680000, 0.1467370000, 0.1673160000, 0.2160720000, 0.3379420000, 0.6513910000, 1.4651000000", \
                        "0.1724230000, 0.1816640000, 0.2026990000, 0.2518610000, 0.3737640000, 0.6874460000, 1.5013700000", \
                        "0.2148800000, 0.2250620000, 0.2473450000, 0.2970940000, 0.4193030000, 0.7335910000, 1.5477300000", \
                        "0.2403850000, 0.2530710000, 0.2790490000, 0.3316870000, 0.4540000000, 0.7680880000, 1.5830800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0516190000, 0.0569615000, 0.0689414000, 0.0958189000, 0.1588330000, 0.3200260000, 0.7604620000", \
                        "0.0516225000, 0.0569646000, 0.0689450000, 0.0958324000, 0.1588310000, 0.3200550000, 0.7604620000", \
                        "0.0516345000, 0.0569788000, 0.0689701000, 0.0958756000, 0.1588780000, 0.3199760000, 0.7604550000", \
                        "0.0516942000, 0.0570389000, 0.0690712000, 0.0959869000, 0.1589810000, 0.3200190000, 0.7604640000", \
                        "0.0519903000, 0.0575026000, 0.0695767000, 0.0963998000, 0.1592210000, 0.3199990000, 0.7604390000", \
                        "0.0562075000, 0.0613165000, 0.0729160000, 0.0989380000, 0.1605020000, 0.3204630000, 0.7605480000", \
                        "0.0687846000, 0.0745367000, 0.0869521000, 0.1136070000, 0.1750640000, 0.3314970000, 0.7646450000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0346354000, 0.0438142000, 0.0678192000, 0.1318850000, 0.3026460000, 0.7501380000, 1.9156200000", \
                        "0.0346328000, 0.0438116000, 0.0678169000, 0.1318810000, 0.3026210000, 0.7501020000, 1.9155700000", \
                        "0.0346248000, 0.0438103000, 0.0678102000, 0.1318800000, 0.3026170000, 0.7500950000, 1.9155600000", \
                        "0.0347721000, 0.0438710000, 0.0678160000, 0.1318690000, 0.3026110000, 0.7500970000, 1.9155600000", \
                        "0.0379381000, 0.0466474000, 0.0698866000, 0.1330210000, 0.3028120000, 0.7500930000, 1.9155500000", \
                        "0.0450216000, 0.0531306000, 0.0748465000, 0.1352510000, 0.3040990000, 0.7507590000, 1.9155800000", \
                        "0.0590285000, 0.0669191000, 0.0869776000, 0.1423480000, 0.3056000000, 0.7517350000, 1.9165600000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.2426120000, 0.2523760000, 0.2723700000, 0.3100690000, 0.3807180000, 0.5259430000, 0.8729450000", \
                        "0.2462850000, 0.2560260000, 0.2759970000, 0.3137420000, 0.3845280000, 0.5297640000, 0.8763450000", \
                        "0.2560440000, 0.2657490000, 0.2856720000, 0.3234120000, 0.3942770000, 0.5395930000, 0.8856980000", \
                        "0.2825860000, 0.2922850000, 0.3121830000, 0.3498900000, 0.4208080000, 0.5663730000, 0.9127120000", \
                        "0.3499670000, 0.3596530000, 0.3795500000, 0.4172240000, 0.4882160000, 0.6339130000, 0.9809510000", \
                        "0.5062920000, 0.5164210000, 0.5369570000, 0.5752280000, 0.6466760000, 0.7926440000, 1.1379500000", \
                        "0.7771990000, 0.7900040000, 0.8157250000, 0.8610180000, 0.9389080000, 1.0896500000, 1.4365400000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0959233000, 0.1055230000, 0.1273660000, 0.1772560000, 0.2988430000, 0.6117610000, 1.4253100000", \
                        "0.1003630000, 0.1099600000, 0.1317830000, 0.1817180000, 0.3034450000, 0.6159400000, 1.4295000000", \
                        "0.1105720000, 0.1201430000, 0.1418830000, 0.1917490000, 0.3136910000, 0.6267510000, 1.4403600000", \
                        "0.1335950000, 0.1430630000, 0.1646330000, 0.2143470000, 0.3364650000, 0.6499410000, 1.4636900000", \
                        "0.1700770000, 0.1799620000, 0.2020740000, 0.2523620000, 0.3745530000, 0.6882790000, 1.5022800000", \
                        "0.2097450000, 0.2210490000, 0.2448710000, 0.2959640000, 0.4184910000, 0.7328500000, 1.5469900000", \
                        "0.2266960000, 0.2412450000, 0.2704310000, 0.3259020000, 0.4487120000, 0.7623920000, 1.5775100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0499371000, 0.0565678000, 0.0718725000, 0.1039060000, 0.1709670000, 0.3318980000, 0.7652080000", \
                        "0.0499368000, 0.0565696000, 0.0718794000, 0.1039140000, 0.1709890000, 0.3318960000, 0.7652020000", \
                        "0.0499462000, 0.0565848000, 0.0719085000, 0.1039630000, 0.1710590000, 0.3319450000, 0.7652150000", \
                        "0.0499862000, 0.0566594000, 0.0720116000, 0.1040880000, 0.1711870000, 0.3319550000, 0.7652170000", \
                        "0.0503747000, 0.0569312000, 0.0724435000, 0.1046280000, 0.1714480000, 0.3319130000, 0.7652010000", \
                        "0.0579956000, 0.0643514000, 0.0789661000, 0.1098260000, 0.1745610000, 0.3332150000, 0.7654990000", \
                        "0.0799183000, 0.0870903000, 0.1035750000, 0.1361530000, 0.1977240000, 0.3486050000, 0.7717960000");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0369221000, 0.0461216000, 0.0698968000, 0.1330290000, 0.3026470000, 0.7498800000, 1.9154100000", \
                        "0.0369145000, 0.0461265000, 0.0699010000, 0.1330330000, 0.3026590000, 0.7498810000, 1.9154000000", \
                        "0.0369327000, 0.0461511000, 0.0699375000, 0.1330620000, 0.3026520000, 0.7498760000, 1.9154100000", \
                        "0.0373780000, 0.0465260000, 0.0702458000, 0.1331900000, 0.3027000000, 0.7498770000, 1.9154000000", \
                        "0.0419688000, 0.0507454000, 0.0734706000, 0.1350550000, 0.3031370000, 0.7498840000, 1.9154100000", \
                        "0.0528068000, 0.0606134000, 0.0808271000, 0.1387900000, 0.3052250000, 0.7508040000, 1.9154100000", \
                        "0.0716320000, 0.0798909000, 0.0986886000, 0.1498080000, 0.3079080000, 0.7520570000, 1.9167300000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
