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
            value : 0.0064610720;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.0098488160;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.0066883520;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0110984960;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.0079275680;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0108723680;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.0130987840;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0108570080;
            when : "A&B&C";
        }
        area : 10.0096000000;
        cell_leakage_power : 0.0096065580;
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
            capacitance : 0.0034623187;
            direction : "input";
            fall_capacitance : 0.0034552312;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0028937840, 0.0029058880, 0.0029166640, 0.0029268560, 0.0029353920, 0.0029421120, 0.0029466000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0026667600, -0.0026747040, -0.0026849360, -0.0026950080, -0.0027017680, -0.0027052080, -0.0027051280");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0034694062;
        }
        pin ("B") {
            capacitance : 0.0033908359;
            direction : "input";
            fall_capacitance : 0.0033803781;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0030051600, 0.0030228080, 0.0030380400, 0.0030521120, 0.0030634240, 0.0030708080, 0.0030751120");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0030197200, -0.0030292480, -0.0030443200, -0.0030575360, -0.0030662800, -0.0030731200, -0.0030780000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0034012938;
        }
        pin ("C") {
            capacitance : 0.0016326281;
            direction : "input";
            fall_capacitance : 0.0016321406;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0012777256, 0.0012787312, 0.0012788704, 0.0012785328, 0.0012790248, 0.0012809336, 0.0012835640");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0006703248, -0.0006726072, -0.0006727336, -0.0006720040, -0.0006703184, -0.0006662088, -0.0006585176");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0016331156;
        }
        pin ("Y") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0118781200, 0.0106861616, 0.0071283968, -0.0035827600, -0.0356822480, -0.1305543680, -0.4106626800", \
                        "0.0118448400, 0.0106600736, 0.0070979568, -0.0036211520, -0.0356584400, -0.1304717600, -0.4107143600", \
                        "0.0117550240, 0.0105617616, 0.0069978128, -0.0037176960, -0.0357267280, -0.1305783200, -0.4107906800", \
                        "0.0116319120, 0.0104352256, 0.0068612448, -0.0038625440, -0.0358688560, -0.1307056880, -0.4109190560", \
                        "0.0115666240, 0.0103519856, 0.0067507168, -0.0039885040, -0.0359868800, -0.1308074240, -0.4110111120", \
                        "0.0116285520, 0.0103849616, 0.0067334368, -0.0040510000, -0.0360517680, -0.1308535680, -0.4110286960", \
                        "0.0120276320, 0.0107359296, 0.0070016368, -0.0038816720, -0.0359423200, -0.1307510800, -0.4109193360");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0050300320, 0.0063340976, 0.0101416208, 0.0212084320, 0.0535431200, 0.1485643200, 0.4288203200", \
                        "0.0050340720, 0.0063378256, 0.0101445408, 0.0212102720, 0.0534804000, 0.1484507200, 0.4287051200", \
                        "0.0050066640, 0.0063107456, 0.0101170368, 0.0211845920, 0.0534736000, 0.1484491200, 0.4286987200", \
                        "0.0049098240, 0.0062101696, 0.0100046928, 0.0210590720, 0.0533662400, 0.1483587200, 0.4286091200", \
                        "0.0047304800, 0.0060172736, 0.0097762608, 0.0208093920, 0.0531255200, 0.1481603200, 0.4284323200", \
                        "0.0046351120, 0.0059018816, 0.0096378608, 0.0206281920, 0.0529354400, 0.1480075200, 0.4283243200", \
                        "0.0048787200, 0.0061197216, 0.0098079088, 0.0207344320, 0.0529886400, 0.1480667200, 0.4284419200");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0120040640, 0.0108013536, 0.0072266608, -0.0035049840, -0.0356153440, -0.1304893760, -0.4106009680", \
                        "0.0119789120, 0.0107827296, 0.0072023568, -0.0035286320, -0.0355733760, -0.1303810400, -0.4106103680", \
                        "0.0119501440, 0.0107469776, 0.0071678208, -0.0035557520, -0.0355660880, -0.1304088240, -0.4106119520", \
                        "0.0119183440, 0.0107130176, 0.0071272048, -0.0036014800, -0.0356079840, -0.1304377360, -0.4106398080", \
                        "0.0119129040, 0.0106945776, 0.0070879008, -0.0036523920, -0.0356508640, -0.1304691840, -0.4106636560", \
                        "0.0119671600, 0.0107261136, 0.0070797008, -0.0036984800, -0.0356948240, -0.1304956720, -0.4106659360", \
                        "0.0122472000, 0.0109651696, 0.0072464688, -0.0036202480, -0.0356686400, -0.1304695840, -0.4106322720");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0055281120, 0.0068282896, 0.0106220928, 0.0216435520, 0.0539304800, 0.1489403200, 0.4292067200", \
                        "0.0054945520, 0.0067944416, 0.0105860128, 0.0216211520, 0.0538760800, 0.1488595200, 0.4291243200", \
                        "0.0054536640, 0.0067534016, 0.0105466528, 0.0215897920, 0.0538673600, 0.1488523200, 0.4291139200", \
                        "0.0054052720, 0.0067030576, 0.0104920608, 0.0215369120, 0.0538328000, 0.1488299200, 0.4290923200", \
                        "0.0053369760, 0.0066275056, 0.0103867488, 0.0214209920, 0.0537322400, 0.1487595200, 0.4290355200", \
                        "0.0052998160, 0.0065711456, 0.0103131648, 0.0213093120, 0.0536196800, 0.1486899200, 0.4290035200", \
                        "0.0054642080, 0.0067108656, 0.0104091168, 0.0213481120, 0.0536123200, 0.1486963200, 0.4290739200");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0094693760, 0.0082802896, 0.0047277968, -0.0059673760, -0.0379938400, -0.1328543760, -0.4130503920", \
                        "0.0094457360, 0.0082590336, 0.0047051248, -0.0059939600, -0.0380037920, -0.1328439120, -0.4130966320", \
                        "0.0093737600, 0.0081821456, 0.0046255488, -0.0060722160, -0.0380724320, -0.1329269040, -0.4131650480", \
                        "0.0092736080, 0.0080770416, 0.0045100608, -0.0061968320, -0.0381939440, -0.1330383440, -0.4132732160", \
                        "0.0092157280, 0.0080012656, 0.0044014848, -0.0063301360, -0.0383137600, -0.1331318240, -0.4133483760", \
                        "0.0093182240, 0.0080666016, 0.0044041568, -0.0063866320, -0.0383762640, -0.1331617520, -0.4133379840", \
                        "0.0098531600, 0.0085480896, 0.0047916528, -0.0061129600, -0.0381767280, -0.1329668320, -0.4131207280");
                }
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0062968640, 0.0076078416, 0.0114345728, 0.0225349120, 0.0548778400, 0.1498955200, 0.4301507200", \
                        "0.0062994240, 0.0076101936, 0.0114366528, 0.0225348320, 0.0548332800, 0.1498211200, 0.4300747200", \
                        "0.0062823440, 0.0075929616, 0.0114156928, 0.0225100320, 0.0548221600, 0.1498203200, 0.4300739200", \
                        "0.0062022160, 0.0075040176, 0.0113027328, 0.0223734720, 0.0547167200, 0.1497435200, 0.4300083200", \
                        "0.0060625920, 0.0073475296, 0.0111016928, 0.0221407520, 0.0544880000, 0.1495683200, 0.4298699200", \
                        "0.0060520400, 0.0073127456, 0.0110395328, 0.0220235520, 0.0543413600, 0.1494539200, 0.4298115200", \
                        "0.0064661520, 0.0076972256, 0.0113693728, 0.0222781120, 0.0545246400, 0.1496211200, 0.4300419200");
                }
            }
            max_capacitance : 0.3311260000;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.4325500000, 0.4495770000, 0.4874220000, 0.5644680000, 0.7265710000, 1.1302400000, 2.2874400000", \
                        "0.4387590000, 0.4558010000, 0.4936780000, 0.5709100000, 0.7335380000, 1.1374200000, 2.2944900000", \
                        "0.4564700000, 0.4734750000, 0.5113230000, 0.5886210000, 0.7515090000, 1.1556500000, 2.3127000000", \
                        "0.5144420000, 0.5314300000, 0.5692290000, 0.6465250000, 0.8096590000, 1.2138600000, 2.3709100000", \
                        "0.6964410000, 0.7134290000, 0.7512460000, 0.8285270000, 0.9917410000, 1.3960100000, 2.5531100000", \
                        "1.1768100000, 1.1967600000, 1.2394500000, 1.3225000000, 1.4911900000, 1.8974000000, 3.0544700000", \
                        "2.0701500000, 2.0996000000, 2.1614800000, 2.2732500000, 2.4682900000, 2.8880900000, 4.0501900000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.1956920000, 0.2143740000, 0.2641540000, 0.3925270000, 0.7551490000, 1.8219200000, 4.9701400000", \
                        "0.2039320000, 0.2232700000, 0.2730460000, 0.4016650000, 0.7643270000, 1.8309400000, 4.9791400000", \
                        "0.2263790000, 0.2461180000, 0.2958900000, 0.4245520000, 0.7876730000, 1.8545600000, 5.0027300000", \
                        "0.2886710000, 0.3068610000, 0.3538950000, 0.4803420000, 0.8439820000, 1.9118100000, 5.0609200000", \
                        "0.4450790000, 0.4639330000, 0.5118230000, 0.6385880000, 1.0022100000, 2.0703600000, 5.2196300000", \
                        "0.7217450000, 0.7437980000, 0.7958030000, 0.9248220000, 1.2896400000, 2.3585200000, 5.5079200000", \
                        "1.1471100000, 1.1794500000, 1.2482900000, 1.3890100000, 1.7536100000, 2.8226800000, 5.9734800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0697224000, 0.0812852000, 0.1107840000, 0.1796760000, 0.3481440000, 0.8410280000, 2.3768100000", \
                        "0.0697272000, 0.0812912000, 0.1107990000, 0.1796950000, 0.3481790000, 0.8410280000, 2.3765900000", \
                        "0.0697394000, 0.0813057000, 0.1108080000, 0.1797130000, 0.3481740000, 0.8410170000, 2.3765300000", \
                        "0.0698959000, 0.0814013000, 0.1108230000, 0.1797290000, 0.3480870000, 0.8409720000, 2.3765000000", \
                        "0.0703653000, 0.0814248000, 0.1106020000, 0.1791870000, 0.3476610000, 0.8408510000, 2.3765000000", \
                        "0.0887799000, 0.0982566000, 0.1228460000, 0.1921260000, 0.3655020000, 0.8503530000, 2.3766000000", \
                        "0.1447180000, 0.1567350000, 0.1832190000, 0.2396130000, 0.4086430000, 0.8877100000, 2.3934200000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0659825000, 0.0846980000, 0.1390330000, 0.3043990000, 0.8123410000, 2.3193800000, 6.7690300000", \
                        "0.0659815000, 0.0846974000, 0.1390420000, 0.3044010000, 0.8122860000, 2.3193000000, 6.7689700000", \
                        "0.0659762000, 0.0846987000, 0.1390410000, 0.3044020000, 0.8122740000, 2.3192500000, 6.7688900000", \
                        "0.0661144000, 0.0848323000, 0.1391530000, 0.3044460000, 0.8122460000, 2.3192300000, 6.7688500000", \
                        "0.0723122000, 0.0913635000, 0.1454260000, 0.3076000000, 0.8121600000, 2.3192000000, 6.7688300000", \
                        "0.0864607000, 0.1055190000, 0.1592600000, 0.3176530000, 0.8168230000, 2.3199300000, 6.7688400000", \
                        "0.1322550000, 0.1523050000, 0.2019930000, 0.3474640000, 0.8246440000, 2.3244800000, 6.7707500000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.4264050000, 0.4435410000, 0.4816670000, 0.5592450000, 0.7220960000, 1.1263400000, 2.2841800000", \
                        "0.4341560000, 0.4512960000, 0.4894100000, 0.5670430000, 0.7300490000, 1.1346800000, 2.2924400000", \
                        "0.4574670000, 0.4746010000, 0.5127480000, 0.5905760000, 0.7541850000, 1.1592500000, 2.3171300000", \
                        "0.5183190000, 0.5354530000, 0.5736250000, 0.6516150000, 0.8158020000, 1.2211700000, 2.3793300000", \
                        "0.6850250000, 0.7021480000, 0.7402660000, 0.8181770000, 0.9824040000, 1.3878900000, 2.5462000000", \
                        "1.1048900000, 1.1241700000, 1.1664400000, 1.2504000000, 1.4208100000, 1.8288600000, 2.9874200000", \
                        "1.9538000000, 1.9798500000, 2.0354000000, 2.1402700000, 2.3355100000, 2.7602200000, 3.9217600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.1995230000, 0.2178190000, 0.2651180000, 0.3916310000, 0.7545410000, 1.8217700000, 4.9705100000", \
                        "0.2079250000, 0.2262200000, 0.2735150000, 0.4002140000, 0.7630980000, 1.8302900000, 4.9790100000", \
                        "0.2308580000, 0.2491560000, 0.2964590000, 0.4232030000, 0.7864810000, 1.8539500000, 5.0026600000", \
                        "0.2884420000, 0.3067210000, 0.3539580000, 0.4806460000, 0.8443340000, 1.9119800000, 5.0607200000", \
                        "0.4303440000, 0.4494760000, 0.4977870000, 0.6248470000, 0.9886640000, 2.0567000000, 5.2056200000", \
                        "0.7065450000, 0.7288860000, 0.7821700000, 0.9127530000, 1.2772700000, 2.3458200000, 5.4950500000", \
                        "1.1608400000, 1.1915500000, 1.2608600000, 1.4058700000, 1.7726300000, 2.8412000000, 5.9910300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0696210000, 0.0793247000, 0.1037840000, 0.1647320000, 0.3291370000, 0.8313690000, 2.3766500000", \
                        "0.0696228000, 0.0793259000, 0.1037930000, 0.1647260000, 0.3291120000, 0.8313360000, 2.3765300000", \
                        "0.0696505000, 0.0793652000, 0.1038360000, 0.1647990000, 0.3291720000, 0.8313310000, 2.3765000000", \
                        "0.0698584000, 0.0796023000, 0.1041160000, 0.1650080000, 0.3291930000, 0.8313220000, 2.3764900000", \
                        "0.0704892000, 0.0801090000, 0.1046130000, 0.1652810000, 0.3292390000, 0.8313190000, 2.3764900000", \
                        "0.0833401000, 0.0931978000, 0.1179330000, 0.1785690000, 0.3394160000, 0.8339350000, 2.3766700000", \
                        "0.1244870000, 0.1363110000, 0.1642070000, 0.2279890000, 0.3851320000, 0.8580610000, 2.3815600000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0616491000, 0.0802292000, 0.1352570000, 0.3035130000, 0.8123400000, 2.3193600000, 6.7690100000", \
                        "0.0616454000, 0.0802220000, 0.1352480000, 0.3034910000, 0.8122830000, 2.3192800000, 6.7689300000", \
                        "0.0616844000, 0.0802496000, 0.1352650000, 0.3034850000, 0.8122620000, 2.3192400000, 6.7688600000", \
                        "0.0619834000, 0.0804715000, 0.1353000000, 0.3034840000, 0.8122640000, 2.3192300000, 6.7688400000", \
                        "0.0669645000, 0.0847966000, 0.1381560000, 0.3042270000, 0.8122060000, 2.3192100000, 6.7688400000", \
                        "0.0818880000, 0.0994602000, 0.1503490000, 0.3097370000, 0.8137010000, 2.3195300000, 6.7688500000", \
                        "0.1240450000, 0.1432520000, 0.1906510000, 0.3328210000, 0.8177990000, 2.3215300000, 6.7696500000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.3761990000, 0.3931060000, 0.4308310000, 0.5078870000, 0.6708530000, 1.0780100000, 2.2358300000", \
                        "0.3834450000, 0.4003530000, 0.4380810000, 0.5153080000, 0.6781560000, 1.0847700000, 2.2425900000", \
                        "0.4035790000, 0.4204610000, 0.4581730000, 0.5354870000, 0.6986830000, 1.1046500000, 2.2624700000", \
                        "0.4652430000, 0.4821210000, 0.5198190000, 0.5971330000, 0.7606410000, 1.1664600000, 2.3242800000", \
                        "0.6507050000, 0.6675120000, 0.7051380000, 0.7824740000, 0.9461200000, 1.3526700000, 2.5105400000", \
                        "1.1155400000, 1.1359800000, 1.1795500000, 1.2636500000, 1.4335100000, 1.8406100000, 2.9965000000", \
                        "1.9611000000, 1.9914000000, 2.0551700000, 2.1701200000, 2.3685200000, 2.7896800000, 3.9502500000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.1834250000, 0.2035170000, 0.2536920000, 0.3822060000, 0.7447750000, 1.8114600000, 4.9597100000", \
                        "0.1913420000, 0.2114310000, 0.2615930000, 0.3902660000, 0.7527030000, 1.8193200000, 4.9675600000", \
                        "0.2134850000, 0.2335650000, 0.2836870000, 0.4123980000, 0.7753900000, 1.8423300000, 4.9905600000", \
                        "0.2758200000, 0.2957070000, 0.3455700000, 0.4740760000, 0.8376290000, 1.9049400000, 5.0532900000", \
                        "0.4269990000, 0.4459890000, 0.4958590000, 0.6254590000, 0.9891290000, 2.0569400000, 5.2056400000", \
                        "0.6904880000, 0.7128880000, 0.7653800000, 0.8994610000, 1.2647100000, 2.3333500000, 5.4823100000", \
                        "1.0863600000, 1.1197400000, 1.1905400000, 1.3387400000, 1.7077600000, 2.7757200000, 5.9261400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0703765000, 0.0821881000, 0.1126930000, 0.1827410000, 0.3502980000, 0.8417410000, 2.3748900000", \
                        "0.0703809000, 0.0821944000, 0.1127090000, 0.1827580000, 0.3503050000, 0.8417490000, 2.3748900000", \
                        "0.0704171000, 0.0822407000, 0.1127770000, 0.1828440000, 0.3503830000, 0.8417320000, 2.3748900000", \
                        "0.0706595000, 0.0824578000, 0.1130890000, 0.1831570000, 0.3504450000, 0.8417460000, 2.3748900000", \
                        "0.0710955000, 0.0831954000, 0.1138560000, 0.1838200000, 0.3505710000, 0.8417460000, 2.3748800000", \
                        "0.0999809000, 0.1117340000, 0.1419390000, 0.2092770000, 0.3684360000, 0.8480850000, 2.3752500000", \
                        "0.1621640000, 0.1780610000, 0.2165910000, 0.2983870000, 0.4458210000, 0.8863820000, 2.3866800000");
                }
                related_pin : "C";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0677067000, 0.0860489000, 0.1398030000, 0.3046310000, 0.8113190000, 2.3183800000, 6.7680400000", \
                        "0.0677053000, 0.0860492000, 0.1398110000, 0.3046300000, 0.8113220000, 2.3183700000, 6.7680400000", \
                        "0.0677360000, 0.0860813000, 0.1398520000, 0.3046540000, 0.8113310000, 2.3183700000, 6.7680400000", \
                        "0.0681615000, 0.0865188000, 0.1401730000, 0.3047820000, 0.8113270000, 2.3183700000, 6.7680400000", \
                        "0.0773323000, 0.0944531000, 0.1457920000, 0.3070030000, 0.8112870000, 2.3183500000, 6.7680300000", \
                        "0.1088880000, 0.1231050000, 0.1666170000, 0.3170130000, 0.8147390000, 2.3191300000, 6.7680200000", \
                        "0.1802370000, 0.1972560000, 0.2359850000, 0.3575630000, 0.8222240000, 2.3224300000, 6.7698200000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
