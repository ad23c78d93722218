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
            value : 0.0067533760;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.0101410880;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.0069807040;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0110984480;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.0082198880;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0108722880;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.0130987680;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0108569120;
            when : "A&B&C";
        }
        area : 10.0096000000;
        cell_leakage_power : 0.0097526840;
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
            capacitance : 0.0034651219;
            direction : "input";
            fall_capacitance : 0.0034579469;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0028968720, 0.0029089920, 0.0029197840, 0.0029299680, 0.0029385120, 0.0029452480, 0.0029497120");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0026698080, -0.0026778240, -0.0026880480, -0.0026981440, -0.0027048960, -0.0027083200, -0.0027082480");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0034722969;
        }
        pin ("B") {
            capacitance : 0.0034107859;
            direction : "input";
            fall_capacitance : 0.0034002781;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0030138960, 0.0030316480, 0.0030468800, 0.0030609440, 0.0030722880, 0.0030797200, 0.0030840080");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0030285040, -0.0030380800, -0.0030531760, -0.0030664080, -0.0030751520, -0.0030819920, -0.0030869040");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0034212938;
        }
        pin ("C") {
            capacitance : 0.0016332750;
            direction : "input";
            fall_capacitance : 0.0016327875;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0012783232, 0.0012793248, 0.0012794592, 0.0012791120, 0.0012795928, 0.0012814968, 0.0012841080");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0006709064, -0.0006732200, -0.0006733224, -0.0006726040, -0.0006708976, -0.0006667616, -0.0006590600");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0016337625;
        }
        pin ("Y") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0122478320, 0.0110585296, 0.0075071008, -0.0031766480, -0.0352358480, -0.1300866480, -0.4101876640", \
                        "0.0122190080, 0.0110366256, 0.0074804688, -0.0032114480, -0.0352066880, -0.1299989280, -0.4102354160", \
                        "0.0121352080, 0.0109438736, 0.0073848528, -0.0033041440, -0.0352703440, -0.1301016800, -0.4103086000", \
                        "0.0120157920, 0.0108198496, 0.0072497568, -0.0034490400, -0.0354134800, -0.1302295680, -0.4104388320", \
                        "0.0119524320, 0.0107370336, 0.0071386608, -0.0035818880, -0.0355422320, -0.1303406960, -0.4105443200", \
                        "0.0120220240, 0.0107765376, 0.0071227568, -0.0036554080, -0.0356278400, -0.1304001760, -0.4105798560", \
                        "0.0124419360, 0.0111473536, 0.0074060528, -0.0034848400, -0.0355376480, -0.1303157920, -0.4104769280");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0055720480, 0.0068761136, 0.0106849728, 0.0217566720, 0.0541016800, 0.1491427200, 0.4294611200", \
                        "0.0055769760, 0.0068807296, 0.0106886528, 0.0217593920, 0.0540383200, 0.1490283200, 0.4293427200", \
                        "0.0055511120, 0.0068551296, 0.0106627328, 0.0217352320, 0.0540328800, 0.1490275200, 0.4293371200", \
                        "0.0054567280, 0.0067574816, 0.0105540128, 0.0216133920, 0.0539284800, 0.1489395200, 0.4292491200", \
                        "0.0052805600, 0.0065684816, 0.0103239008, 0.0213625920, 0.0536856000, 0.1487363200, 0.4290683200", \
                        "0.0051866080, 0.0064525376, 0.0101871568, 0.0211785120, 0.0534892800, 0.1485739200, 0.4289427200", \
                        "0.0054450720, 0.0066828896, 0.0103656048, 0.0212870720, 0.0535392000, 0.1486203200, 0.4290251200");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0123833600, 0.0111824896, 0.0076116048, -0.0030966160, -0.0351728800, -0.1300309280, -0.4101366480", \
                        "0.0123593040, 0.0111648096, 0.0075880208, -0.0031198560, -0.0351288320, -0.1299198480, -0.4101460080", \
                        "0.0123333120, 0.0111313536, 0.0075550848, -0.0031457840, -0.0351186560, -0.1299460960, -0.4101462320", \
                        "0.0123052320, 0.0110998896, 0.0075160528, -0.0031910640, -0.0351605760, -0.1299754000, -0.4101768480", \
                        "0.0123048720, 0.0110849936, 0.0074790128, -0.0032451600, -0.0352086240, -0.1300102240, -0.4102087920", \
                        "0.0123649920, 0.0111224016, 0.0074735488, -0.0032983840, -0.0352665680, -0.1300402800, -0.4102198560", \
                        "0.0126621680, 0.0113775536, 0.0076530288, -0.0032189840, -0.0352577840, -0.1300281200, -0.4101856800");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0060650320, 0.0073654416, 0.0111612928, 0.0221877120, 0.0544840800, 0.1495139200, 0.4298411200", \
                        "0.0060314640, 0.0073316096, 0.0111252928, 0.0221662720, 0.0544300000, 0.1494323200, 0.4297587200", \
                        "0.0059908000, 0.0072908256, 0.0110861728, 0.0221346720, 0.0544200800, 0.1494235200, 0.4297459200", \
                        "0.0059433840, 0.0072415456, 0.0110325728, 0.0220820320, 0.0543849600, 0.1493995200, 0.4297227200", \
                        "0.0058765120, 0.0071695456, 0.0109260128, 0.0219655520, 0.0542834400, 0.1493267200, 0.4296619200", \
                        "0.0058426480, 0.0071135536, 0.0108546528, 0.0218529120, 0.0541672000, 0.1492499200, 0.4296147200", \
                        "0.0060209120, 0.0072648416, 0.0109586528, 0.0218941120, 0.0541575200, 0.1492459200, 0.4296531200");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0098400800, 0.0086527616, 0.0051061008, -0.0055551760, -0.0375245520, -0.1323493920, -0.4125304880", \
                        "0.0098198960, 0.0086346656, 0.0050861408, -0.0055787520, -0.0375304160, -0.1323349840, -0.4125735360", \
                        "0.0097531920, 0.0085622016, 0.0050100768, -0.0056538720, -0.0375951840, -0.1324154080, -0.4126403120", \
                        "0.0096561920, 0.0084596016, 0.0048965968, -0.0057784000, -0.0377185520, -0.1325296080, -0.4127532080", \
                        "0.0096028880, 0.0083879536, 0.0047915648, -0.0059190880, -0.0378553920, -0.1326377600, -0.4128446720", \
                        "0.0097113120, 0.0084582256, 0.0047933008, -0.0059921760, -0.0379505600, -0.1326925520, -0.4128594000", \
                        "0.0102730320, 0.0089644416, 0.0051992128, -0.0057157520, -0.0377730800, -0.1325254800, -0.4126569680");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0068419840, 0.0081528416, 0.0119807328, 0.0230866720, 0.0554398400, 0.1504771200, 0.4307947200", \
                        "0.0068453040, 0.0081559136, 0.0119835328, 0.0230873920, 0.0553957600, 0.1504011200, 0.4307171200", \
                        "0.0068294640, 0.0081400176, 0.0119643328, 0.0230646720, 0.0553860000, 0.1504035200, 0.4307179200", \
                        "0.0067523440, 0.0080546336, 0.0118561728, 0.0229337120, 0.0552856000, 0.1503315200, 0.4306571200", \
                        "0.0066141200, 0.0079013216, 0.0116513728, 0.0226963520, 0.0550506400, 0.1501491200, 0.4305107200", \
                        "0.0066082560, 0.0078671456, 0.0115918528, 0.0225759520, 0.0548972000, 0.1500227200, 0.4304331200", \
                        "0.0070421840, 0.0082687856, 0.0119338528, 0.0228353120, 0.0550779200, 0.1501771200, 0.4306267200");
                }
            }
            max_capacitance : 0.0896953892;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.4541870000, 0.4710260000, 0.5089040000, 0.5865950000, 0.7498900000, 1.1545500000, 2.3120900000", \
                        "0.4605710000, 0.4774190000, 0.5153310000, 0.5932130000, 0.7570530000, 1.1619000000, 2.3193000000", \
                        "0.4785180000, 0.4953280000, 0.5331970000, 0.6111440000, 0.7752660000, 1.1803800000, 2.3377600000", \
                        "0.5365770000, 0.5533540000, 0.5911830000, 0.6691000000, 0.8334770000, 1.2386500000, 2.3960200000", \
                        "0.7183940000, 0.7351560000, 0.7729930000, 0.8509060000, 1.0153200000, 1.4205500000, 2.5779600000", \
                        "1.2060600000, 1.2254000000, 1.2675500000, 1.3505700000, 1.5198800000, 1.9266800000, 3.0840000000", \
                        "2.1213700000, 2.1498100000, 2.2105300000, 2.3216300000, 2.5170100000, 2.9377300000, 4.0999700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.1937860000, 0.2094790000, 0.2514210000, 0.3568980000, 0.6480360000, 1.5025200000, 4.0241000000", \
                        "0.2020380000, 0.2180060000, 0.2603290000, 0.3660460000, 0.6572170000, 1.5115500000, 4.0331100000", \
                        "0.2243780000, 0.2408750000, 0.2831980000, 0.3889640000, 0.6805800000, 1.5351900000, 4.0567200000", \
                        "0.2867800000, 0.3024310000, 0.3420460000, 0.4450840000, 0.7369380000, 1.5925600000, 4.1150900000", \
                        "0.4446000000, 0.4609580000, 0.5015490000, 0.6051910000, 0.8969990000, 1.7528500000, 4.2755100000", \
                        "0.7245580000, 0.7442810000, 0.7897410000, 0.8967870000, 1.1898800000, 2.0467500000, 4.5694300000", \
                        "1.1547600000, 1.1843800000, 1.2476400000, 1.3706600000, 1.6658600000, 2.5221400000, 5.0465600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0732976000, 0.0848540000, 0.1142670000, 0.1830100000, 0.3514880000, 0.8438050000, 2.3784000000", \
                        "0.0733021000, 0.0848597000, 0.1142820000, 0.1830170000, 0.3515040000, 0.8438110000, 2.3781900000", \
                        "0.0733201000, 0.0848785000, 0.1143040000, 0.1830460000, 0.3515260000, 0.8438050000, 2.3781200000", \
                        "0.0733865000, 0.0849644000, 0.1143220000, 0.1830910000, 0.3514930000, 0.8437780000, 2.3781100000", \
                        "0.0735356000, 0.0849340000, 0.1140100000, 0.1825490000, 0.3510780000, 0.8436370000, 2.3781000000", \
                        "0.0906968000, 0.1000940000, 0.1255450000, 0.1949180000, 0.3678050000, 0.8521070000, 2.3781900000", \
                        "0.1468300000, 0.1588980000, 0.1856490000, 0.2411190000, 0.4104390000, 0.8896810000, 2.3948300000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0611559000, 0.0763602000, 0.1197850000, 0.2499990000, 0.6525840000, 1.8549900000, 5.4055400000", \
                        "0.0611531000, 0.0763606000, 0.1197920000, 0.2500010000, 0.6525470000, 1.8549200000, 5.4054700000", \
                        "0.0611386000, 0.0763538000, 0.1198030000, 0.2500140000, 0.6525280000, 1.8548700000, 5.4054000000", \
                        "0.0613182000, 0.0764552000, 0.1199110000, 0.2500420000, 0.6525010000, 1.8548500000, 5.4053700000", \
                        "0.0675699000, 0.0830022000, 0.1263140000, 0.2539620000, 0.6524430000, 1.8548000000, 5.4053400000", \
                        "0.0815603000, 0.0971585000, 0.1408600000, 0.2658290000, 0.6588910000, 1.8560300000, 5.4053600000", \
                        "0.1279000000, 0.1451640000, 0.1862120000, 0.3005400000, 0.6713310000, 1.8599600000, 5.4082700000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.4478360000, 0.4647820000, 0.5029430000, 0.5811730000, 0.7451910000, 1.1503700000, 2.3085100000", \
                        "0.4556270000, 0.4725760000, 0.5107320000, 0.5890200000, 0.7532110000, 1.1587700000, 2.3168500000", \
                        "0.4790170000, 0.4959580000, 0.5341380000, 0.6126210000, 0.7774230000, 1.1834200000, 2.3416100000", \
                        "0.5399020000, 0.5568470000, 0.5950610000, 0.6736950000, 0.8390730000, 1.2453700000, 2.4038300000", \
                        "0.7066470000, 0.7235550000, 0.7616980000, 0.8402530000, 1.0056600000, 1.4120800000, 2.5706600000", \
                        "1.1318600000, 1.1507200000, 1.1926000000, 1.2766700000, 1.4476900000, 1.8563700000, 3.0151400000", \
                        "1.9977500000, 2.0228700000, 2.0774600000, 2.1817000000, 2.3771500000, 2.8026400000, 3.9643600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.1975110000, 0.2132380000, 0.2530660000, 0.3561190000, 0.6471800000, 1.5021400000, 4.0242400000", \
                        "0.2059150000, 0.2216410000, 0.2614660000, 0.3647040000, 0.6557390000, 1.5106500000, 4.0327500000", \
                        "0.2288520000, 0.2445810000, 0.2844180000, 0.3876990000, 0.6791240000, 1.5343200000, 4.0564000000", \
                        "0.2864510000, 0.3021710000, 0.3419610000, 0.4452010000, 0.7369920000, 1.5923300000, 4.1144500000", \
                        "0.4289410000, 0.4455260000, 0.4865670000, 0.5905010000, 0.8824320000, 1.7380700000, 4.2603300000", \
                        "0.7072440000, 0.7270120000, 0.7733420000, 0.8821060000, 1.1752800000, 2.0314500000, 4.5538800000", \
                        "1.1662500000, 1.1940400000, 1.2561900000, 1.3823700000, 1.6807400000, 2.5367300000, 5.0597600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0728203000, 0.0825395000, 0.1070310000, 0.1680270000, 0.3324060000, 0.8337740000, 2.3782500000", \
                        "0.0728191000, 0.0825392000, 0.1070390000, 0.1680260000, 0.3323980000, 0.8337160000, 2.3781300000", \
                        "0.0728537000, 0.0825709000, 0.1070820000, 0.1680800000, 0.3324530000, 0.8336970000, 2.3781100000", \
                        "0.0730983000, 0.0828275000, 0.1073640000, 0.1683030000, 0.3324680000, 0.8337020000, 2.3781000000", \
                        "0.0735172000, 0.0832628000, 0.1077540000, 0.1684800000, 0.3324580000, 0.8336840000, 2.3781000000", \
                        "0.0858651000, 0.0956825000, 0.1201920000, 0.1810950000, 0.3418760000, 0.8360220000, 2.3782600000", \
                        "0.1263350000, 0.1381190000, 0.1661150000, 0.2299690000, 0.3872550000, 0.8603690000, 2.3831500000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0568641000, 0.0718208000, 0.1154540000, 0.2480410000, 0.6525860000, 1.8549800000, 5.4055200000", \
                        "0.0568632000, 0.0718150000, 0.1154470000, 0.2480220000, 0.6525450000, 1.8548900000, 5.4054400000", \
                        "0.0568996000, 0.0718560000, 0.1154700000, 0.2480260000, 0.6525340000, 1.8548600000, 5.4053700000", \
                        "0.0572877000, 0.0721379000, 0.1156270000, 0.2480430000, 0.6525220000, 1.8548600000, 5.4053600000", \
                        "0.0624916000, 0.0768071000, 0.1190010000, 0.2492140000, 0.6525060000, 1.8548300000, 5.4053500000", \
                        "0.0777357000, 0.0922774000, 0.1326600000, 0.2569030000, 0.6546180000, 1.8553400000, 5.4053700000", \
                        "0.1199190000, 0.1365190000, 0.1759340000, 0.2859900000, 0.6620010000, 1.8574200000, 5.4064800000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.3979940000, 0.4147300000, 0.4525230000, 0.5303030000, 0.6945900000, 1.1034400000, 2.2618300000", \
                        "0.4053530000, 0.4220880000, 0.4598820000, 0.5378400000, 0.7020090000, 1.1103600000, 2.2687400000", \
                        "0.4256340000, 0.4423400000, 0.4801160000, 0.5581620000, 0.7226900000, 1.1304400000, 2.2888200000", \
                        "0.4873220000, 0.5040210000, 0.5417780000, 0.6198180000, 0.7846540000, 1.1921800000, 2.3505500000", \
                        "0.6725640000, 0.6892800000, 0.7269570000, 0.8049560000, 0.9698890000, 1.3781000000, 2.5365000000", \
                        "1.1465100000, 1.1663200000, 1.2092600000, 1.2933100000, 1.4639000000, 1.8716100000, 3.0278700000", \
                        "2.0158400000, 2.0450500000, 2.1075400000, 2.2216400000, 2.4202300000, 2.8423500000, 4.0032000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.1806460000, 0.1981100000, 0.2408970000, 0.3466130000, 0.6377360000, 1.4921200000, 4.0137200000", \
                        "0.1886870000, 0.2060380000, 0.2488110000, 0.3546780000, 0.6456650000, 1.4999900000, 4.0215800000", \
                        "0.2110410000, 0.2281910000, 0.2709390000, 0.3768550000, 0.6683740000, 1.5230200000, 4.0446000000", \
                        "0.2738270000, 0.2904290000, 0.3329830000, 0.4387540000, 0.7307600000, 1.5857100000, 4.1073900000", \
                        "0.4266900000, 0.4431750000, 0.4850450000, 0.5923350000, 0.8845890000, 1.7399200000, 4.2618800000", \
                        "0.6936180000, 0.7137140000, 0.7597140000, 0.8715680000, 1.1661500000, 2.0226000000, 4.5446600000", \
                        "1.0947100000, 1.1252800000, 1.1904200000, 1.3185600000, 1.6219800000, 2.4771500000, 5.0009200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0739341000, 0.0857407000, 0.1161330000, 0.1860000000, 0.3535840000, 0.8445330000, 2.3766400000", \
                        "0.0739394000, 0.0857469000, 0.1161520000, 0.1860170000, 0.3536280000, 0.8445290000, 2.3766500000", \
                        "0.0739769000, 0.0857901000, 0.1162240000, 0.1860840000, 0.3536920000, 0.8445380000, 2.3766400000", \
                        "0.0741682000, 0.0860443000, 0.1165090000, 0.1864050000, 0.3537540000, 0.8445320000, 2.3766500000", \
                        "0.0746877000, 0.0865548000, 0.1172760000, 0.1870680000, 0.3539610000, 0.8445670000, 2.3766400000", \
                        "0.1015780000, 0.1134230000, 0.1433390000, 0.2105590000, 0.3701890000, 0.8500520000, 2.3769700000", \
                        "0.1639920000, 0.1798350000, 0.2182450000, 0.2988760000, 0.4463900000, 0.8883620000, 2.3882200000");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0631248000, 0.0779462000, 0.1207540000, 0.2503550000, 0.6515640000, 1.8539800000, 5.4045400000", \
                        "0.0631262000, 0.0779445000, 0.1207590000, 0.2503560000, 0.6515690000, 1.8539800000, 5.4045400000", \
                        "0.0631563000, 0.0779905000, 0.1208000000, 0.2503790000, 0.6515710000, 1.8539800000, 5.4045400000", \
                        "0.0635765000, 0.0784272000, 0.1211370000, 0.2505560000, 0.6515650000, 1.8539800000, 5.4045300000", \
                        "0.0735005000, 0.0870801000, 0.1273190000, 0.2533780000, 0.6518100000, 1.8539500000, 5.4045300000", \
                        "0.1061490000, 0.1176510000, 0.1513870000, 0.2663920000, 0.6566800000, 1.8552100000, 5.4045100000", \
                        "0.1772560000, 0.1928670000, 0.2249350000, 0.3168420000, 0.6695990000, 1.8579600000, 5.4069400000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
