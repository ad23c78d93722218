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
            value : 0.0026472240;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.0027495540;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.0027751680;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0044032140;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.0027591840;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0083060460;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.0045078120;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0083039400;
            when : "A&B&C";
        }
        area : 10.0096000000;
        cell_leakage_power : 0.0045565177;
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
            capacitance : 0.0036008639;
            direction : "input";
            fall_capacitance : 0.0035953778;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0037532970, 0.0037701270, 0.0037869840, 0.0037969740, 0.0038052990, 0.0038151540, 0.0038198070");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0034391250, -0.0034504110, -0.0034640460, -0.0034795620, -0.0034853940, -0.0034914600, -0.0034954470");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0036063500;
        }
        pin ("B") {
            capacitance : 0.0035247708;
            direction : "input";
            fall_capacitance : 0.0035159389;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0039173490, 0.0039406500, 0.0039627720, 0.0039765510, 0.0039881970, 0.0039999960, 0.0040057380");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0039311730, -0.0039493350, -0.0039679470, -0.0039867390, -0.0039944970, -0.0040017420, -0.0040078080");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0035336028;
        }
        pin ("C") {
            capacitance : 0.0017034889;
            direction : "input";
            fall_capacitance : 0.0017040917;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0016512723, 0.0016524018, 0.0016534980, 0.0016524027, 0.0016517457, 0.0016532703, 0.0016539561");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0008011062, -0.0008037945, -0.0008045280, -0.0008056692, -0.0008042931, -0.0008034579, -0.0008014707");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017028861;
        }
        pin ("Y") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0153795870, 0.0141110226, 0.0108148446, 0.0021491892, -0.0206063730, -0.0802234260, -0.2355578280", \
                        "0.0152612460, 0.0139915746, 0.0106924716, 0.0020320992, -0.0207659610, -0.0803364660, -0.2355042600", \
                        "0.0150932970, 0.0138215286, 0.0105199326, 0.0018612252, -0.0209234520, -0.0804827160, -0.2357049690", \
                        "0.0149341320, 0.0136617606, 0.0103606236, 0.0016966962, -0.0210794220, -0.0806378670, -0.2358547650", \
                        "0.0148508190, 0.0135727686, 0.0102628746, 0.0015884802, -0.0211791330, -0.0807201990, -0.2359227780", \
                        "0.0149112000, 0.0136285776, 0.0102927366, 0.0015869412, -0.0211846230, -0.0807116850, -0.2358976410", \
                        "0.0154464300, 0.0141103656, 0.0107068626, 0.0019386162, -0.0208715040, -0.0804114360, -0.2356047090");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0060928650, 0.0074590146, 0.0109745046, 0.0199555092, 0.0430017660, 0.1028047680, 0.2580507000", \
                        "0.0060845850, 0.0074504466, 0.0109647936, 0.0199515492, 0.0429791760, 0.1026031680, 0.2578464000", \
                        "0.0060456690, 0.0074111346, 0.0109186866, 0.0198966492, 0.0429473160, 0.1026472680, 0.2578887000", \
                        "0.0059327730, 0.0072876096, 0.0107750016, 0.0197357292, 0.0428074560, 0.1025383680, 0.2577861000", \
                        "0.0057860460, 0.0071277786, 0.0105804216, 0.0195240492, 0.0426102660, 0.1023817680, 0.2576610000", \
                        "0.0057420810, 0.0070612956, 0.0104974596, 0.0194085792, 0.0424761660, 0.1022764680, 0.2576043000", \
                        "0.0061428690, 0.0074437686, 0.0108422586, 0.0197032392, 0.0427359060, 0.1025383680, 0.2579184000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0154944270, 0.0142180776, 0.0109086336, 0.0022154922, -0.0205974090, -0.0802423530, -0.2355657210", \
                        "0.0154541970, 0.0141772716, 0.0108635526, 0.0021789072, -0.0206494830, -0.0802495800, -0.2354212080", \
                        "0.0153982260, 0.0141195726, 0.0108054396, 0.0021281742, -0.0206751600, -0.0802504170, -0.2354701230", \
                        "0.0153412650, 0.0140622156, 0.0107494326, 0.0020698632, -0.0207235440, -0.0802904760, -0.2355054030", \
                        "0.0153036540, 0.0140218686, 0.0107004186, 0.0020127672, -0.0207705240, -0.0803221920, -0.2355251670", \
                        "0.0153644130, 0.0140608656, 0.0106846146, 0.0019909782, -0.0207890640, -0.0803243340, -0.2355124050", \
                        "0.0157304520, 0.0144018216, 0.0110037276, 0.0022405032, -0.0205693650, -0.0801113400, -0.2353071330");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0067172580, 0.0080739396, 0.0115658496, 0.0204869592, 0.0434570760, 0.1032349680, 0.2584854000", \
                        "0.0066735540, 0.0080300286, 0.0115195446, 0.0204659892, 0.0434732760, 0.1030837680, 0.2583306000", \
                        "0.0066257460, 0.0079819056, 0.0114692436, 0.0204137892, 0.0434341260, 0.1031269680, 0.2583729000", \
                        "0.0065635020, 0.0079150716, 0.0113928426, 0.0203296392, 0.0433642860, 0.1030747680, 0.2583288000", \
                        "0.0065040840, 0.0078478506, 0.0113014296, 0.0202347792, 0.0433034460, 0.1030612680, 0.2583405000", \
                        "0.0065054880, 0.0078344406, 0.0112706856, 0.0201802392, 0.0432424260, 0.1030342680, 0.2583585000", \
                        "0.0068476860, 0.0081482616, 0.0115552836, 0.0204233292, 0.0434586960, 0.1032619680, 0.2586420000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0121736430, 0.0109124406, 0.0076366836, -0.0009779148, -0.0236875230, -0.0832287060, -0.2385094680", \
                        "0.0120823110, 0.0108204876, 0.0075443616, -0.0010688508, -0.0238037670, -0.0833397300, -0.2385447480", \
                        "0.0119438280, 0.0106808616, 0.0074030526, -0.0012109608, -0.0239442750, -0.0834829290, -0.2387091600", \
                        "0.0118168560, 0.0105528006, 0.0072711216, -0.0013510998, -0.0240825960, -0.0836173260, -0.2388366000", \
                        "0.0117734760, 0.0105030756, 0.0072035856, -0.0014396058, -0.0241652250, -0.0836771310, -0.2388751380", \
                        "0.0119674080, 0.0106636626, 0.0073022616, -0.0013791348, -0.0241115040, -0.0835958880, -0.2387598480", \
                        "0.0126580950, 0.0113137416, 0.0078953886, -0.0008728938, -0.0236534670, -0.0831380850, -0.2382858000");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0077322510, 0.0091145106, 0.0126673236, 0.0217168992, 0.0448433460, 0.1046542680, 0.2599146000", \
                        "0.0077340420, 0.0091156626, 0.0126663156, 0.0217155492, 0.0448244460, 0.1045300680, 0.2597949000", \
                        "0.0077147640, 0.0090920646, 0.0126275256, 0.0216597492, 0.0447911460, 0.1045831680, 0.2598579000", \
                        "0.0076173930, 0.0089760456, 0.0124793946, 0.0214803792, 0.0446210460, 0.1044220680, 0.2597211000", \
                        "0.0075306240, 0.0088742466, 0.0123325776, 0.0213010992, 0.0444495960, 0.1043122680, 0.2596617000", \
                        "0.0076054320, 0.0089247636, 0.0123555636, 0.0212743692, 0.0443838060, 0.1042690680, 0.2596833000", \
                        "0.0082115820, 0.0095027256, 0.0128888946, 0.0217423692, 0.0447924960, 0.1046596680, 0.2601351000");
                }
            }
            max_capacitance : 0.1556500000;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.2593850000, 0.2690570000, 0.2886950000, 0.3255660000, 0.3949140000, 0.5372920000, 0.8808370000", \
                        "0.2615440000, 0.2712060000, 0.2908330000, 0.3277350000, 0.3970650000, 0.5407950000, 0.8842200000", \
                        "0.2693050000, 0.2789340000, 0.2985330000, 0.3354200000, 0.4047920000, 0.5483200000, 0.8917570000", \
                        "0.2938040000, 0.3034200000, 0.3229870000, 0.3598610000, 0.4292840000, 0.5730170000, 0.9164710000", \
                        "0.3597360000, 0.3693410000, 0.3889000000, 0.4258070000, 0.4953190000, 0.6391530000, 0.9826510000", \
                        "0.5160970000, 0.5261850000, 0.5465320000, 0.5840180000, 0.6540180000, 0.7980720000, 1.1416500000", \
                        "0.7900790000, 0.8030360000, 0.8284860000, 0.8730700000, 0.9497190000, 1.0988100000, 1.4449900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.1022110000, 0.1129570000, 0.1380770000, 0.1976120000, 0.3461570000, 0.7300200000, 1.7281300000", \
                        "0.1068520000, 0.1175960000, 0.1427040000, 0.2022320000, 0.3507200000, 0.7336700000, 1.7318000000", \
                        "0.1157980000, 0.1265290000, 0.1515860000, 0.2110820000, 0.3598890000, 0.7437270000, 1.7419000000", \
                        "0.1371740000, 0.1470830000, 0.1707730000, 0.2288780000, 0.3776810000, 0.7618650000, 1.7601100000", \
                        "0.1750520000, 0.1852470000, 0.2092820000, 0.2677840000, 0.4159880000, 0.7998830000, 1.7981000000", \
                        "0.2166900000, 0.2276830000, 0.2524670000, 0.3109820000, 0.4597020000, 0.8440640000, 1.8423300000", \
                        "0.2382820000, 0.2515290000, 0.2792200000, 0.3390620000, 0.4872810000, 0.8718190000, 1.8707500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0461890000, 0.0515402000, 0.0656414000, 0.0972750000, 0.1644160000, 0.3257320000, 0.7599300000", \
                        "0.0461853000, 0.0515341000, 0.0656440000, 0.0972801000, 0.1644570000, 0.3257300000, 0.7599150000", \
                        "0.0461964000, 0.0515498000, 0.0656415000, 0.0972902000, 0.1644620000, 0.3256930000, 0.7599220000", \
                        "0.0462658000, 0.0516419000, 0.0656490000, 0.0972832000, 0.1645370000, 0.3256410000, 0.7599060000", \
                        "0.0466659000, 0.0519583000, 0.0656836000, 0.0973055000, 0.1644480000, 0.3255200000, 0.7598790000", \
                        "0.0512457000, 0.0560581000, 0.0692424000, 0.1008680000, 0.1688360000, 0.3278140000, 0.7603850000", \
                        "0.0702384000, 0.0760427000, 0.0877866000, 0.1116860000, 0.1795860000, 0.3425050000, 0.7702370000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0401788000, 0.0514555000, 0.0808782000, 0.1595130000, 0.3699480000, 0.9209580000, 2.3557000000", \
                        "0.0401732000, 0.0514514000, 0.0808784000, 0.1595110000, 0.3699220000, 0.9209120000, 2.3556300000", \
                        "0.0401519000, 0.0514403000, 0.0808781000, 0.1595240000, 0.3699160000, 0.9208760000, 2.3555900000", \
                        "0.0406021000, 0.0517975000, 0.0811242000, 0.1596150000, 0.3699030000, 0.9208770000, 2.3555700000", \
                        "0.0442018000, 0.0554406000, 0.0844516000, 0.1617880000, 0.3700110000, 0.9208690000, 2.3555700000", \
                        "0.0504627000, 0.0613106000, 0.0888838000, 0.1644850000, 0.3725210000, 0.9216730000, 2.3555900000", \
                        "0.0630467000, 0.0733730000, 0.0998329000, 0.1710380000, 0.3738050000, 0.9235710000, 2.3568800000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.2545020000, 0.2641730000, 0.2838330000, 0.3206890000, 0.3898270000, 0.5330890000, 0.8768310000", \
                        "0.2594350000, 0.2691030000, 0.2887440000, 0.3256620000, 0.3950090000, 0.5384270000, 0.8821950000", \
                        "0.2711900000, 0.2808430000, 0.3004910000, 0.3374500000, 0.4069570000, 0.5506610000, 0.8944860000", \
                        "0.2970010000, 0.3066550000, 0.3262940000, 0.3632880000, 0.4329870000, 0.5771530000, 0.9210690000", \
                        "0.3556090000, 0.3652620000, 0.3849150000, 0.4219360000, 0.4917400000, 0.6359680000, 0.9799450000", \
                        "0.4846800000, 0.4948180000, 0.5153090000, 0.5534180000, 0.6240010000, 0.7685690000, 1.1126200000", \
                        "0.7229580000, 0.7349050000, 0.7585750000, 0.8016980000, 0.8786160000, 1.0285200000, 1.3745100000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.1016700000, 0.1117680000, 0.1358550000, 0.1945450000, 0.3429960000, 0.7269580000, 1.7252000000", \
                        "0.1062060000, 0.1163030000, 0.1403840000, 0.1990560000, 0.3474190000, 0.7305570000, 1.7288100000", \
                        "0.1154970000, 0.1255940000, 0.1496550000, 0.2083290000, 0.3569860000, 0.7408850000, 1.7391800000", \
                        "0.1350570000, 0.1451120000, 0.1690730000, 0.2276470000, 0.3764140000, 0.7606310000, 1.7590000000", \
                        "0.1692650000, 0.1796470000, 0.2039270000, 0.2626330000, 0.4114550000, 0.7959530000, 1.7945100000", \
                        "0.2102490000, 0.2215810000, 0.2470000000, 0.3060630000, 0.4549820000, 0.8398050000, 1.8386000000", \
                        "0.2332910000, 0.2470500000, 0.2758200000, 0.3370550000, 0.4858520000, 0.8706880000, 1.8699300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0461843000, 0.0515362000, 0.0635489000, 0.0904319000, 0.1532040000, 0.3145030000, 0.7558790000", \
                        "0.0461875000, 0.0515385000, 0.0635543000, 0.0904466000, 0.1532160000, 0.3144870000, 0.7558690000", \
                        "0.0462025000, 0.0515575000, 0.0635886000, 0.0904773000, 0.1532880000, 0.3144830000, 0.7558560000", \
                        "0.0462695000, 0.0516447000, 0.0636792000, 0.0906352000, 0.1534420000, 0.3144780000, 0.7558440000", \
                        "0.0467745000, 0.0521885000, 0.0642723000, 0.0911713000, 0.1536840000, 0.3144490000, 0.7558580000", \
                        "0.0509525000, 0.0560032000, 0.0676955000, 0.0937502000, 0.1552920000, 0.3151290000, 0.7559510000", \
                        "0.0626390000, 0.0682231000, 0.0807020000, 0.1079470000, 0.1692990000, 0.3251650000, 0.7590510000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0382501000, 0.0495605000, 0.0793768000, 0.1590350000, 0.3699450000, 0.9209420000, 2.3556800000", \
                        "0.0382454000, 0.0495534000, 0.0793693000, 0.1590250000, 0.3699130000, 0.9208970000, 2.3556000000", \
                        "0.0382331000, 0.0495396000, 0.0793669000, 0.1590200000, 0.3699120000, 0.9208670000, 2.3555800000", \
                        "0.0383644000, 0.0495858000, 0.0793759000, 0.1590040000, 0.3699200000, 0.9208760000, 2.3555800000", \
                        "0.0410829000, 0.0519928000, 0.0808363000, 0.1596110000, 0.3699860000, 0.9208790000, 2.3555800000", \
                        "0.0476539000, 0.0575911000, 0.0847294000, 0.1610190000, 0.3706260000, 0.9211230000, 2.3555900000", \
                        "0.0605705000, 0.0703584000, 0.0950111000, 0.1660760000, 0.3714140000, 0.9217460000, 2.3559900000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.2231910000, 0.2327060000, 0.2521730000, 0.2889060000, 0.3581400000, 0.5017490000, 0.8465510000", \
                        "0.2268360000, 0.2363380000, 0.2557850000, 0.2925740000, 0.3619200000, 0.5055440000, 0.8499310000", \
                        "0.2366690000, 0.2461450000, 0.2655690000, 0.3023600000, 0.3717900000, 0.5154910000, 0.8594530000", \
                        "0.2634280000, 0.2729080000, 0.2923060000, 0.3290770000, 0.3985870000, 0.5425540000, 0.8868420000", \
                        "0.3310780000, 0.3405370000, 0.3598960000, 0.3966900000, 0.4663210000, 0.6104200000, 0.9554940000", \
                        "0.4846220000, 0.4947400000, 0.5151270000, 0.5530380000, 0.6235070000, 0.7680130000, 1.1114900000", \
                        "0.7453800000, 0.7582600000, 0.7840010000, 0.8291120000, 0.9064510000, 1.0561200000, 1.4024500000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0962904000, 0.1070840000, 0.1322450000, 0.1916660000, 0.3399780000, 0.7236760000, 1.7218500000", \
                        "0.1007350000, 0.1115240000, 0.1366620000, 0.1961290000, 0.3445920000, 0.7278770000, 1.7260700000", \
                        "0.1109480000, 0.1216970000, 0.1467340000, 0.2061310000, 0.3548450000, 0.7387290000, 1.7369700000", \
                        "0.1336660000, 0.1443240000, 0.1692030000, 0.2284750000, 0.3773860000, 0.7616570000, 1.7600300000", \
                        "0.1686640000, 0.1797610000, 0.2051830000, 0.2649370000, 0.4138720000, 0.7984280000, 1.7970500000", \
                        "0.2061590000, 0.2185420000, 0.2454500000, 0.3057120000, 0.4550540000, 0.8401380000, 1.8389800000", \
                        "0.2202590000, 0.2360160000, 0.2677370000, 0.3312570000, 0.4803440000, 0.8653030000, 1.8650200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0446103000, 0.0512638000, 0.0666719000, 0.0988815000, 0.1658540000, 0.3264410000, 0.7601020000", \
                        "0.0446101000, 0.0512642000, 0.0666776000, 0.0988975000, 0.1658700000, 0.3264580000, 0.7601210000", \
                        "0.0446172000, 0.0512854000, 0.0667129000, 0.0989451000, 0.1658970000, 0.3264250000, 0.7601270000", \
                        "0.0446898000, 0.0513821000, 0.0668290000, 0.0990812000, 0.1660360000, 0.3264360000, 0.7601270000", \
                        "0.0451257000, 0.0518321000, 0.0672857000, 0.0995469000, 0.1663760000, 0.3264630000, 0.7601090000", \
                        "0.0533565000, 0.0599302000, 0.0748041000, 0.1057470000, 0.1704760000, 0.3281620000, 0.7604780000", \
                        "0.0720641000, 0.0796293000, 0.0969003000, 0.1304270000, 0.1927210000, 0.3433440000, 0.7669690000");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0404029000, 0.0516378000, 0.0809975000, 0.1595650000, 0.3696100000, 0.9205980000, 2.3553300000", \
                        "0.0404021000, 0.0516413000, 0.0810048000, 0.1595700000, 0.3696020000, 0.9206000000, 2.3553300000", \
                        "0.0404043000, 0.0516644000, 0.0810470000, 0.1595830000, 0.3696200000, 0.9206010000, 2.3553300000", \
                        "0.0408753000, 0.0520585000, 0.0813139000, 0.1596910000, 0.3696270000, 0.9206030000, 2.3553300000", \
                        "0.0451114000, 0.0558017000, 0.0842053000, 0.1611310000, 0.3698770000, 0.9205980000, 2.3553300000", \
                        "0.0545850000, 0.0642285000, 0.0896786000, 0.1638430000, 0.3715070000, 0.9212080000, 2.3553200000", \
                        "0.0718520000, 0.0814810000, 0.1048020000, 0.1715810000, 0.3728300000, 0.9224620000, 2.3562700000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
