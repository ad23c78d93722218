/* al_maj3_1 at ss_100C_1v60: characterised by alder.liberty from the parasitic netlist with ngspice
   (.lib ss, 1.6 V, 100.0 C) on the grid of the kit's sky130_fd_sc_hd__maj3_1.
   Delay 50%-50%, transition 20%-80% (input ramp 0-100% = slew/0.6); internal energy = E(VPWR) - C*VDD^2/2. */
library ("al_maj3_1__ss_100C_1v60") {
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
    cell ("al_maj3_1") {
        leakage_power () {
            value : 0.0067527520;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.0101395840;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.0069816160;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0111000320;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.0082214400;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0108717120;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.0130974080;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0108597920;
            when : "A&B&C";
        }
        area : 10.0096000000;
        cell_leakage_power : 0.0097530420;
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
            capacitance : 0.0029254063;
            direction : "input";
            fall_capacitance : 0.0029091125;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0032196240, 0.0032304880, 0.0032373520, 0.0032432880, 0.0032493040, 0.0032546800, 0.0032582080");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0029916000, -0.0029993120, -0.0030064960, -0.0030128800, -0.0030174800, -0.0030197440, -0.0030189200");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029417000;
        }
        pin ("B") {
            capacitance : 0.0029654969;
            direction : "input";
            fall_capacitance : 0.0029492125;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0033165840, 0.0033310160, 0.0033385520, 0.0033443600, 0.0033502160, 0.0033541360, 0.0033558160");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0033268320, -0.0033329200, -0.0033407280, -0.0033460480, -0.0033498080, -0.0033535280, -0.0033560720");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029817813;
        }
        pin ("C") {
            capacitance : 0.0013679281;
            direction : "input";
            fall_capacitance : 0.0013675000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0013293912, 0.0013310768, 0.0013311616, 0.0013306696, 0.0013313712, 0.0013335200, 0.0013362816");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0007294568, -0.0007320720, -0.0007320584, -0.0007313600, -0.0007296944, -0.0007256808, -0.0007179416");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013683562;
        }
        pin ("Y") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0122107280, 0.0110298816, 0.0075016368, -0.0031381680, -0.0351822000, -0.1300316560, -0.4101065040", \
                        "0.0121697440, 0.0109981056, 0.0074641808, -0.0031894160, -0.0351506080, -0.1299214880, -0.4101729120", \
                        "0.0120694160, 0.0108855056, 0.0073484288, -0.0033022400, -0.0352319360, -0.1300573680, -0.4102681200", \
                        "0.0119250640, 0.0107371056, 0.0071872448, -0.0034748640, -0.0354052320, -0.1302106800, -0.4104233360", \
                        "0.0118384560, 0.0106291216, 0.0070481968, -0.0036379920, -0.0355634160, -0.1303460400, -0.4105506720", \
                        "0.0118910000, 0.0106455296, 0.0070000048, -0.0037518960, -0.0356864560, -0.1304323120, -0.4106042640", \
                        "0.0123193760, 0.0110107376, 0.0072588848, -0.0036225680, -0.0356436560, -0.1303848960, -0.4105243280");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0062591440, 0.0075790496, 0.0114218528, 0.0225513120, 0.0549535200, 0.1500195200, 0.4303467200", \
                        "0.0062549760, 0.0075744976, 0.0114170528, 0.0225461920, 0.0548717600, 0.1498811200, 0.4302051200", \
                        "0.0062150880, 0.0075346016, 0.0113768928, 0.0225068320, 0.0548522400, 0.1498667200, 0.4301843200", \
                        "0.0060982800, 0.0074146496, 0.0112434528, 0.0223542720, 0.0547198400, 0.1497571200, 0.4300755200", \
                        "0.0058899280, 0.0071905776, 0.0109700128, 0.0220530720, 0.0544300800, 0.1495211200, 0.4298691200", \
                        "0.0057671760, 0.0070400256, 0.0107922528, 0.0218161920, 0.0541762400, 0.1493107200, 0.4297107200", \
                        "0.0060149760, 0.0072537216, 0.0109444128, 0.0218874720, 0.0541783200, 0.1493107200, 0.4297603200");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0125060080, 0.0113146096, 0.0077660928, -0.0028978640, -0.0349550560, -0.1298212560, -0.4099133120", \
                        "0.0124594800, 0.0112762896, 0.0077209408, -0.0029483520, -0.0349218720, -0.1296998480, -0.4099489360", \
                        "0.0123906560, 0.0111963376, 0.0076405488, -0.0030217920, -0.0349597840, -0.1297905280, -0.4100027520", \
                        "0.0123002640, 0.0111024816, 0.0075365808, -0.0031348240, -0.0350731040, -0.1298857600, -0.4100983360", \
                        "0.0122498800, 0.0110343216, 0.0074430128, -0.0032509920, -0.0351822560, -0.1299742720, -0.4101807200", \
                        "0.0122753120, 0.0110325776, 0.0073914528, -0.0033566320, -0.0352910400, -0.1300439280, -0.4102221440", \
                        "0.0125666720, 0.0112718176, 0.0075414688, -0.0033190880, -0.0353287920, -0.1300679280, -0.4102104320");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0067530160, 0.0080696736, 0.0119011328, 0.0229908320, 0.0553524800, 0.1504075200, 0.4307467200", \
                        "0.0067153200, 0.0080317216, 0.0118620128, 0.0229657920, 0.0552828000, 0.1503051200, 0.4306403200", \
                        "0.0066596960, 0.0079757536, 0.0118068128, 0.0229159520, 0.0552520000, 0.1502731200, 0.4306043200", \
                        "0.0065738480, 0.0078876336, 0.0117108128, 0.0228118720, 0.0551669600, 0.1502075200, 0.4305395200", \
                        "0.0064443920, 0.0077466656, 0.0115293728, 0.0226159520, 0.0549905600, 0.1500747200, 0.4304267200", \
                        "0.0063566800, 0.0076338496, 0.0113948128, 0.0224269120, 0.0547918400, 0.1499267200, 0.4303235200", \
                        "0.0065162080, 0.0077627776, 0.0114662528, 0.0224243520, 0.0547264800, 0.1498659200, 0.4303195200");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0094868640, 0.0083064736, 0.0047814608, -0.0058370240, -0.0377770720, -0.1325833120, -0.4127416720", \
                        "0.0094660640, 0.0082884096, 0.0047609968, -0.0058630960, -0.0377768160, -0.1325549280, -0.4127920480", \
                        "0.0093971600, 0.0082123776, 0.0046809488, -0.0059412240, -0.0378402800, -0.1326411520, -0.4128594080", \
                        "0.0092945440, 0.0081043136, 0.0045613728, -0.0060734640, -0.0379724960, -0.1327614480, -0.4129783360", \
                        "0.0092361520, 0.0080271776, 0.0044480768, -0.0062280640, -0.0381243520, -0.1328805600, -0.4130781360", \
                        "0.0093510720, 0.0080951376, 0.0044351968, -0.0063271680, -0.0382469840, -0.1329541280, -0.4131029360", \
                        "0.0099585280, 0.0086302976, 0.0048459088, -0.0060674800, -0.0380972400, -0.1328112640, -0.4129148800");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0076099440, 0.0089359616, 0.0127968928, 0.0239524320, 0.0563468800, 0.1514075200, 0.4317315200", \
                        "0.0076132560, 0.0089390656, 0.0127998528, 0.0239577120, 0.0563039200, 0.1513259200, 0.4316491200", \
                        "0.0075959840, 0.0089217216, 0.0127792928, 0.0239333120, 0.0562994400, 0.1513355200, 0.4316571200", \
                        "0.0075150320, 0.0088322816, 0.0126633728, 0.0237873120, 0.0561860800, 0.1512587200, 0.4315931200", \
                        "0.0073666720, 0.0086616016, 0.0124332928, 0.0235155520, 0.0559182400, 0.1510555200, 0.4314355200", \
                        "0.0073510640, 0.0086158016, 0.0123536128, 0.0233638720, 0.0557261600, 0.1508979200, 0.4313395200", \
                        "0.0077892800, 0.0090132416, 0.0126815328, 0.0235981120, 0.0558714400, 0.1510147200, 0.4315059200");
                }
            }
            max_capacitance : 0.0895743654;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.4757900000, 0.4932410000, 0.5320720000, 0.6110470000, 0.7758760000, 1.1816100000, 2.3394800000", \
                        "0.4815160000, 0.4989680000, 0.5378400000, 0.6170100000, 0.7823880000, 1.1884100000, 2.3461900000", \
                        "0.4985170000, 0.5158790000, 0.5546810000, 0.6339100000, 0.7995580000, 1.2058800000, 2.3636400000", \
                        "0.5552700000, 0.5726380000, 0.6113590000, 0.6905240000, 0.8564100000, 1.2628000000, 2.4205600000", \
                        "0.7359830000, 0.7533380000, 0.7920510000, 0.8711490000, 1.0370600000, 1.4435200000, 2.6013300000", \
                        "1.2273100000, 1.2471100000, 1.2898300000, 1.3736200000, 1.5440200000, 1.9518200000, 3.1095500000", \
                        "2.1557000000, 2.1845900000, 2.2458800000, 2.3575000000, 2.5531700000, 2.9742400000, 4.1368300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.2026790000, 0.2188780000, 0.2597200000, 0.3662370000, 0.6580550000, 1.5128200000, 4.0344800000", \
                        "0.2107100000, 0.2269020000, 0.2685580000, 0.3753210000, 0.6672580000, 1.5218800000, 4.0435100000", \
                        "0.2327260000, 0.2489150000, 0.2914980000, 0.3983130000, 0.6906660000, 1.5455400000, 4.0671400000", \
                        "0.2946170000, 0.3107860000, 0.3511630000, 0.4550070000, 0.7474070000, 1.6032500000, 4.1258100000", \
                        "0.4534500000, 0.4702610000, 0.5115800000, 0.6159840000, 0.9084280000, 1.7646700000, 4.2874600000", \
                        "0.7372580000, 0.7574670000, 0.8034830000, 0.9111000000, 1.2047600000, 2.0621900000, 4.5851100000", \
                        "1.1751500000, 1.2056200000, 1.2699000000, 1.3932700000, 1.6879600000, 2.5440800000, 5.0689100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0784179000, 0.0899261000, 0.1193140000, 0.1881510000, 0.3570880000, 0.8498110000, 2.3836600000", \
                        "0.0784210000, 0.0899285000, 0.1193260000, 0.1881640000, 0.3570770000, 0.8498320000, 2.3834900000", \
                        "0.0784278000, 0.0899424000, 0.1193380000, 0.1881780000, 0.3571550000, 0.8498270000, 2.3834400000", \
                        "0.0785222000, 0.0900242000, 0.1193590000, 0.1882800000, 0.3571110000, 0.8497920000, 2.3834200000", \
                        "0.0789548000, 0.0898223000, 0.1191230000, 0.1878030000, 0.3567500000, 0.8496840000, 2.3834200000", \
                        "0.0977355000, 0.1066840000, 0.1314500000, 0.2008330000, 0.3737140000, 0.8577270000, 2.3835300000", \
                        "0.1620120000, 0.1735650000, 0.1992730000, 0.2532140000, 0.4177410000, 0.8972900000, 2.4023800000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0611451000, 0.0764868000, 0.1201420000, 0.2505720000, 0.6529330000, 1.8553200000, 5.4058700000", \
                        "0.0611413000, 0.0764849000, 0.1201520000, 0.2505740000, 0.6529000000, 1.8552500000, 5.4058100000", \
                        "0.0611400000, 0.0764923000, 0.1201610000, 0.2505860000, 0.6528880000, 1.8552200000, 5.4057400000", \
                        "0.0613143000, 0.0766037000, 0.1203080000, 0.2506550000, 0.6528640000, 1.8552000000, 5.4057200000", \
                        "0.0676614000, 0.0831412000, 0.1268380000, 0.2545410000, 0.6529120000, 1.8552000000, 5.4057100000", \
                        "0.0831259000, 0.0981002000, 0.1418610000, 0.2671150000, 0.6602710000, 1.8568500000, 5.4058200000", \
                        "0.1343560000, 0.1495960000, 0.1895360000, 0.3031100000, 0.6734980000, 1.8618000000, 5.4093100000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.4824740000, 0.5000140000, 0.5391080000, 0.6186120000, 0.7840870000, 1.1902000000, 2.3486100000", \
                        "0.4890450000, 0.5065930000, 0.5457030000, 0.6252820000, 0.7910030000, 1.1976700000, 2.3560500000", \
                        "0.5101400000, 0.5276280000, 0.5667410000, 0.6465130000, 0.8128130000, 1.2199300000, 2.3784300000", \
                        "0.5677720000, 0.5852880000, 0.6243930000, 0.7042710000, 0.8711040000, 1.2785400000, 2.4373100000", \
                        "0.7320020000, 0.7494850000, 0.7884580000, 0.8681870000, 1.0350600000, 1.4426500000, 2.6015700000", \
                        "1.1574300000, 1.1768100000, 1.2194000000, 1.3045000000, 1.4771900000, 1.8872300000, 3.0463600000", \
                        "2.0315500000, 2.0571000000, 2.1120100000, 2.2165400000, 2.4126500000, 2.8395700000, 4.0033200000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.2082660000, 0.2245160000, 0.2651630000, 0.3691820000, 0.6608210000, 1.5160100000, 4.0381600000", \
                        "0.2166000000, 0.2328500000, 0.2734940000, 0.3777050000, 0.6694300000, 1.5245700000, 4.0467000000", \
                        "0.2395230000, 0.2557750000, 0.2964310000, 0.4006890000, 0.6927610000, 1.5481600000, 4.0702700000", \
                        "0.2968830000, 0.3131220000, 0.3537140000, 0.4578750000, 0.7503350000, 1.6059400000, 4.1280800000", \
                        "0.4394670000, 0.4565570000, 0.4984330000, 0.6034040000, 0.8959980000, 1.7520000000, 4.2743500000", \
                        "0.7202930000, 0.7405380000, 0.7875760000, 0.8972110000, 1.1915200000, 2.0485200000, 4.5710700000", \
                        "1.1852700000, 1.2148400000, 1.2786700000, 1.4051900000, 1.7039200000, 2.5605700000, 5.0845000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0783156000, 0.0880096000, 0.1124850000, 0.1736540000, 0.3384100000, 0.8395510000, 2.3835100000", \
                        "0.0783170000, 0.0880106000, 0.1124920000, 0.1736530000, 0.3384290000, 0.8395010000, 2.3834400000", \
                        "0.0783387000, 0.0880428000, 0.1125340000, 0.1737090000, 0.3384530000, 0.8394950000, 2.3834200000", \
                        "0.0784780000, 0.0881691000, 0.1127630000, 0.1739210000, 0.3384520000, 0.8395020000, 2.3834200000", \
                        "0.0788687000, 0.0885298000, 0.1131120000, 0.1741660000, 0.3384910000, 0.8395040000, 2.3834200000", \
                        "0.0923455000, 0.1022510000, 0.1265160000, 0.1872670000, 0.3485170000, 0.8421950000, 2.3836300000", \
                        "0.1377080000, 0.1489920000, 0.1759060000, 0.2385180000, 0.3956290000, 0.8691130000, 2.3915600000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0569157000, 0.0719840000, 0.1157710000, 0.2484190000, 0.6529190000, 1.8552900000, 5.4058500000", \
                        "0.0569137000, 0.0719764000, 0.1157690000, 0.2484070000, 0.6528750000, 1.8552300000, 5.4057700000", \
                        "0.0569461000, 0.0720190000, 0.1157910000, 0.2484010000, 0.6528900000, 1.8552100000, 5.4057200000", \
                        "0.0571785000, 0.0722895000, 0.1158890000, 0.2484180000, 0.6528640000, 1.8552000000, 5.4057100000", \
                        "0.0626549000, 0.0771161000, 0.1197020000, 0.2499370000, 0.6528900000, 1.8551800000, 5.4057000000", \
                        "0.0784354000, 0.0929283000, 0.1337250000, 0.2583120000, 0.6562880000, 1.8562400000, 5.4057400000", \
                        "0.1232830000, 0.1397080000, 0.1790880000, 0.2887280000, 0.6644190000, 1.8595500000, 5.4078900000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.4098280000, 0.4271410000, 0.4658330000, 0.5448140000, 0.7105680000, 1.1210500000, 2.2801200000", \
                        "0.4171050000, 0.4344100000, 0.4731040000, 0.5522750000, 0.7179210000, 1.1278700000, 2.2869400000", \
                        "0.4372080000, 0.4544500000, 0.4931100000, 0.5723650000, 0.7383680000, 1.1476700000, 2.3067200000", \
                        "0.4985910000, 0.5158410000, 0.5544680000, 0.6336960000, 0.7999910000, 1.2090300000, 2.3680700000", \
                        "0.6836210000, 0.7008870000, 0.7394490000, 0.8185810000, 0.9849500000, 1.3947000000, 2.5537900000", \
                        "1.1619600000, 1.1822200000, 1.2258500000, 1.3105000000, 1.4820500000, 1.8906000000, 3.0472600000", \
                        "2.0440800000, 2.0737900000, 2.1368900000, 2.2515600000, 2.4504300000, 2.8725800000, 4.0329900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.1850150000, 0.2030060000, 0.2466210000, 0.3533270000, 0.6451600000, 1.4998400000, 4.0215400000", \
                        "0.1930160000, 0.2108870000, 0.2544880000, 0.3613480000, 0.6530410000, 1.5076600000, 4.0293500000", \
                        "0.2153400000, 0.2330110000, 0.2765880000, 0.3834870000, 0.6757170000, 1.5306600000, 4.0523400000", \
                        "0.2780780000, 0.2952390000, 0.3385740000, 0.4452680000, 0.7380270000, 1.5933200000, 4.1151100000", \
                        "0.4323820000, 0.4492960000, 0.4919900000, 0.5999550000, 0.8928920000, 1.7486600000, 4.2708100000", \
                        "0.7033690000, 0.7239990000, 0.7705770000, 0.8831050000, 1.1780300000, 2.0346800000, 4.5568800000", \
                        "1.1127500000, 1.1442100000, 1.2104800000, 1.3392900000, 1.6418400000, 2.4964100000, 5.0198600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0790572000, 0.0907911000, 0.1210930000, 0.1909320000, 0.3590580000, 0.8504910000, 2.3823500000", \
                        "0.0790609000, 0.0907982000, 0.1211110000, 0.1909550000, 0.3590770000, 0.8504900000, 2.3823500000", \
                        "0.0790956000, 0.0908365000, 0.1211720000, 0.1910280000, 0.3591230000, 0.8505010000, 2.3823500000", \
                        "0.0793063000, 0.0910496000, 0.1214470000, 0.1913490000, 0.3592030000, 0.8504940000, 2.3823500000", \
                        "0.0795404000, 0.0916138000, 0.1220890000, 0.1920560000, 0.3594300000, 0.8505390000, 2.3823500000", \
                        "0.1092100000, 0.1206770000, 0.1498450000, 0.2162370000, 0.3754780000, 0.8557820000, 2.3826700000", \
                        "0.1812170000, 0.1962510000, 0.2328240000, 0.3109630000, 0.4556390000, 0.8962560000, 2.3945700000");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0630618000, 0.0780102000, 0.1210640000, 0.2509160000, 0.6520910000, 1.8543500000, 5.4049000000", \
                        "0.0630598000, 0.0780073000, 0.1210700000, 0.2509150000, 0.6521010000, 1.8543600000, 5.4049000000", \
                        "0.0630876000, 0.0780464000, 0.1211100000, 0.2509380000, 0.6521050000, 1.8543600000, 5.4049000000", \
                        "0.0634152000, 0.0784975000, 0.1214560000, 0.2510980000, 0.6521100000, 1.8543600000, 5.4049000000", \
                        "0.0733894000, 0.0870483000, 0.1277470000, 0.2539690000, 0.6523980000, 1.8543200000, 5.4048900000", \
                        "0.1080040000, 0.1194450000, 0.1529450000, 0.2677200000, 0.6577090000, 1.8556400000, 5.4048700000", \
                        "0.1835970000, 0.1989750000, 0.2306290000, 0.3210540000, 0.6720480000, 1.8591300000, 5.4075000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
