/* al_dfrbp2h_1 at tt_025C_1v80: characterised by alder.liberty from the development netlist cells/al_dfrbp2h_1/al_dfrbp2h_1.spice (not a release view) with ngspice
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
            value : 0.0166565520;
            when : "!RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0143436420;
            when : "!RESET_B&!CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0124155000;
            when : "!RESET_B&CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0124482240;
            when : "!RESET_B&CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0206883000;
            when : "RESET_B&!CLK&!D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0168132600;
            when : "RESET_B&!CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0182577600;
            when : "RESET_B&!CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0145001880;
            when : "RESET_B&!CLK&D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0183123000;
            when : "RESET_B&CLK&!D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0126042120;
            when : "RESET_B&CLK&!D&!Q&Q_N";
        }
        leakage_power () {
            value : 0.0183119400;
            when : "RESET_B&CLK&D&Q&!Q_N";
        }
        leakage_power () {
            value : 0.0126372240;
            when : "RESET_B&CLK&D&!Q&Q_N";
        }
        area : 27.5264000000;
        cell_leakage_power : 0.0156657585;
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
            capacitance : 0.0013307861;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0013302722;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0111607020, 0.0110234070, 0.0108724140, 0.0107433900, 0.0107258760, 0.0109874790, 0.0119196270");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0066661290, 0.0065648430, 0.0063801540, 0.0061920270, 0.0061308990, 0.0063795600, 0.0073718820");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0013313000;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1958660000, 0.8333333333, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0796551000, 0.8333333333, 2.5000000000");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        pin ("D") {
            capacitance : 0.0010465611;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0010420722;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0058146269, 0.0057745877, 0.0057349629, 0.0057038107, 0.0056799846, 0.0056989535, 0.0058957358");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0031263133, 0.0031036379, 0.0030784630, 0.0030341632, 0.0029903738, 0.0029991645, 0.0031888336");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0010510500;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1395490000, 0.3144080000, 0.5746110000", \
                        "0.0518268000, 0.2286560000, 0.4923320000", \
                        "0.0255781000, 0.2083350000, 0.4707640000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0457075000, 0.1305110000, 0.1643350000", \
                        "0.0208027000, 0.0836368000, 0.1012390000", \
                        "0.0624088000, 0.1184500000, 0.1275020000");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0631487000, -0.2260420000, -0.4463680000", \
                        "0.0100116000, -0.1608090000, -0.3969510000", \
                        "0.0281477000, -0.1445100000, -0.3839110000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0193559000, -0.0938519000, -0.1029010000", \
                        "-0.0138185000, -0.0690729000, -0.0747056000", \
                        "-0.0617875000, -0.1139110000, -0.1160280000");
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
                    values("0.0138954510, 0.0126759402, 0.0093986784, 0.0005112198, -0.0233270370, -0.0863299350, -0.2521056690", \
                        "0.0138820770, 0.0126614862, 0.0093827844, 0.0004955058, -0.0233432910, -0.0863470890, -0.2521276830", \
                        "0.0138626460, 0.0126413352, 0.0093629934, 0.0004760748, -0.0233629020, -0.0863670600, -0.2521463940", \
                        "0.0138797730, 0.0126581022, 0.0093808404, 0.0004921218, -0.0233463150, -0.0863506530, -0.2521299870", \
                        "0.0139293810, 0.0127082502, 0.0094297284, 0.0005415498, -0.0232950870, -0.0863023050, -0.2520821790", \
                        "0.0139906800, 0.0127699092, 0.0094904874, 0.0006019488, -0.0232357680, -0.0862426260, -0.2520234000", \
                        "0.0140769180, 0.0128552472, 0.0095769054, 0.0006872868, -0.0231522300, -0.0861617880, -0.2519429220");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0151540110, 0.0165284802, 0.0201277584, 0.0294993198, 0.0539154630, 0.1178312850, 0.2859238710", \
                        "0.0151620570, 0.0165361662, 0.0201334644, 0.0295086258, 0.0539208090, 0.1178389710, 0.2859297570", \
                        "0.0151447860, 0.0165160152, 0.0201156534, 0.0294890148, 0.0539037180, 0.1178202600, 0.2859110460", \
                        "0.0150702930, 0.0164426022, 0.0200436804, 0.0294136218, 0.0538290450, 0.1177473870, 0.2858363730", \
                        "0.0149949810, 0.0163680102, 0.0199656684, 0.0293356098, 0.0537513930, 0.1176699150, 0.2857589010", \
                        "0.0149113800, 0.0162835092, 0.0198815274, 0.0292514688, 0.0536490720, 0.1175814540, 0.2856722400", \
                        "0.0148262580, 0.0161962272, 0.0197870454, 0.0291492468, 0.0535619700, 0.1174909320, 0.2855781180");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0162712260, 0.0150394752, 0.0117577134, 0.0028801548, -0.0209289420, -0.0839097000, -0.2496650940", \
                        "0.0161579925, 0.0149266017, 0.0116415999, 0.0027676413, -0.0210409155, -0.0840218535, -0.2497783275", \
                        "0.0160041960, 0.0147699252, 0.0114809634, 0.0026044848, -0.0212017320, -0.0841767300, -0.2499346440", \
                        "0.0158492475, 0.0146075967, 0.0113020749, 0.0024111963, -0.0213811605, -0.0843404985, -0.2500917525", \
                        "0.0156523140, 0.0143881632, 0.0110473614, 0.0021329028, -0.0216396540, -0.0845595720, -0.2502814860", \
                        "0.0155955825, 0.0142929117, 0.0108968499, 0.0019289313, -0.0218508255, -0.0847289835, -0.2504175975", \
                        "0.0162440820, 0.0148949712, 0.0114261894, 0.0023581908, -0.0214831260, -0.0843528240, -0.2500113780");
                }
                related_pin : "RESET_B";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            max_capacitance : 0.1408834452;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.2009420000, 0.2068830000, 0.2194150000, 0.2444930000, 0.2974250000, 0.4242040000, 0.7541790000", \
                        "0.2055690000, 0.2115130000, 0.2240320000, 0.2491170000, 0.3020390000, 0.4288110000, 0.7587900000", \
                        "0.2163560000, 0.2222960000, 0.2348210000, 0.2599050000, 0.3128280000, 0.4396040000, 0.7695760000", \
                        "0.2361800000, 0.2421270000, 0.2546470000, 0.2797430000, 0.3326530000, 0.4594370000, 0.7894110000", \
                        "0.2626090000, 0.2685490000, 0.2810700000, 0.3061580000, 0.3590760000, 0.4858510000, 0.8158330000", \
                        "0.2915300000, 0.2974730000, 0.3099930000, 0.3350840000, 0.3880080000, 0.5147880000, 0.8447680000", \
                        "0.3053760000, 0.3113150000, 0.3238470000, 0.3489410000, 0.4018730000, 0.5286400000, 0.8586180000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.1656850000, 0.1730590000, 0.1908410000, 0.2343810000, 0.3453170000, 0.6341270000, 1.3910000000", \
                        "0.1703290000, 0.1777040000, 0.1954880000, 0.2390300000, 0.3499620000, 0.6387820000, 1.3956500000", \
                        "0.1809750000, 0.1883360000, 0.2061240000, 0.2496640000, 0.3605940000, 0.6494090000, 1.4062800000", \
                        "0.2016930000, 0.2090640000, 0.2268330000, 0.2703910000, 0.3813080000, 0.6701280000, 1.4270100000", \
                        "0.2304220000, 0.2377920000, 0.2555750000, 0.2991120000, 0.4100520000, 0.6988760000, 1.4557500000", \
                        "0.2636810000, 0.2710440000, 0.2888390000, 0.3323660000, 0.4433060000, 0.7321490000, 1.4890200000", \
                        "0.2869340000, 0.2943150000, 0.3120900000, 0.3556160000, 0.4665710000, 0.7554350000, 1.5123200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0252776000, 0.0289754000, 0.0381271000, 0.0606858000, 0.1191140000, 0.2792120000, 0.7120780000", \
                        "0.0252764000, 0.0289742000, 0.0381075000, 0.0606853000, 0.1191170000, 0.2791710000, 0.7120580000", \
                        "0.0252783000, 0.0289921000, 0.0381259000, 0.0606855000, 0.1191150000, 0.2792110000, 0.7120140000", \
                        "0.0252754000, 0.0289940000, 0.0381260000, 0.0606860000, 0.1191180000, 0.2792180000, 0.7120720000", \
                        "0.0252850000, 0.0289819000, 0.0381269000, 0.0606785000, 0.1191050000, 0.2792100000, 0.7120340000", \
                        "0.0252827000, 0.0289920000, 0.0381310000, 0.0606854000, 0.1191190000, 0.2792140000, 0.7120640000", \
                        "0.0253067000, 0.0290104000, 0.0381410000, 0.0606950000, 0.1191220000, 0.2792110000, 0.7120040000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0331080000, 0.0407268000, 0.0615895000, 0.1191350000, 0.2740940000, 0.6831800000, 1.7604600000", \
                        "0.0331086000, 0.0407284000, 0.0615772000, 0.1191120000, 0.2740960000, 0.6831470000, 1.7604300000", \
                        "0.0331105000, 0.0407277000, 0.0615821000, 0.1191460000, 0.2740970000, 0.6831810000, 1.7604600000", \
                        "0.0331123000, 0.0407257000, 0.0615760000, 0.1191740000, 0.2740550000, 0.6831830000, 1.7604600000", \
                        "0.0331188000, 0.0407338000, 0.0615948000, 0.1191760000, 0.2740080000, 0.6831480000, 1.7604500000", \
                        "0.0331325000, 0.0407497000, 0.0616079000, 0.1191470000, 0.2740250000, 0.6831630000, 1.7604500000", \
                        "0.0331931000, 0.0407956000, 0.0616479000, 0.1191930000, 0.2741170000, 0.6831900000, 1.7604400000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.1262130000, 0.1330640000, 0.1472330000, 0.1749850000, 0.2266300000, 0.3521400000, 0.6819460000", \
                        "0.1311460000, 0.1379990000, 0.1521740000, 0.1799200000, 0.2315700000, 0.3570780000, 0.6868810000", \
                        "0.1441180000, 0.1509540000, 0.1651030000, 0.1928440000, 0.2444980000, 0.3700090000, 0.6998120000", \
                        "0.1763200000, 0.1831140000, 0.1972100000, 0.2249020000, 0.2765570000, 0.4020950000, 0.7319160000", \
                        "0.2521040000, 0.2588330000, 0.2728690000, 0.3004740000, 0.3520920000, 0.4777130000, 0.8075780000", \
                        "0.3952420000, 0.4037360000, 0.4209220000, 0.4511580000, 0.5030190000, 0.6285860000, 0.9583730000", \
                        "0.6328870000, 0.6442660000, 0.6675720000, 0.7031560000, 0.7554880000, 0.8807180000, 1.2106000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013153400, 0.0034602300, 0.0091027600, 0.0239464000, 0.0629953000, 0.1657200000");
                    values("0.0301901000, 0.0341254000, 0.0438575000, 0.0638199000, 0.1167470000, 0.2767590000, 0.7104880000", \
                        "0.0302047000, 0.0341247000, 0.0438721000, 0.0638350000, 0.1167480000, 0.2767580000, 0.7104200000", \
                        "0.0301845000, 0.0341173000, 0.0438665000, 0.0638348000, 0.1167350000, 0.2767580000, 0.7104130000", \
                        "0.0300937000, 0.0340582000, 0.0438506000, 0.0638076000, 0.1167170000, 0.2767560000, 0.7104960000", \
                        "0.0306701000, 0.0344768000, 0.0440987000, 0.0638326000, 0.1166370000, 0.2767480000, 0.7104200000", \
                        "0.0429816000, 0.0467083000, 0.0548634000, 0.0698225000, 0.1179770000, 0.2769850000, 0.7104290000", \
                        "0.0643884000, 0.0691418000, 0.0754345000, 0.0823115000, 0.1207330000, 0.2776600000, 0.7109220000");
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
                    values("0.0136668510, 0.0125001648, 0.0091354500, -0.0001032408, -0.0247187430, -0.0899093430, -0.2623770090", \
                        "0.0136750770, 0.0125076708, 0.0091406160, -0.0000932148, -0.0247132170, -0.0899007570, -0.2623709430", \
                        "0.0136578060, 0.0124871598, 0.0091224450, -0.0001130058, -0.0247301280, -0.0899203680, -0.2623896540", \
                        "0.0135834930, 0.0124141068, 0.0090504720, -0.0001878588, -0.0248048010, -0.0899930610, -0.2624639670", \
                        "0.0135074610, 0.0123391548, 0.0089731800, -0.0002649708, -0.0248820930, -0.0900708930, -0.2625416190", \
                        "0.0134249400, 0.0122551938, 0.0088897590, -0.0003473118, -0.0249669540, -0.0901582740, -0.2626295400", \
                        "0.0133396380, 0.0121707918, 0.0088024770, -0.0004376538, -0.0250585560, -0.0902525760, -0.2627243820");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0155539710, 0.0170017848, 0.0206752500, 0.0301153392, 0.0549011970, 0.1201607370, 0.2925125910", \
                        "0.0155407770, 0.0169878708, 0.0206602560, 0.0300998052, 0.0548856630, 0.1201414230, 0.2924914770", \
                        "0.0155215260, 0.0169678998, 0.0206406450, 0.0300801942, 0.0548658720, 0.1201245120, 0.2924763660", \
                        "0.0155390130, 0.0169846668, 0.0206584920, 0.0300960612, 0.0548828190, 0.1201416390, 0.2924988930", \
                        "0.0155880810, 0.0170339148, 0.0207063000, 0.0301463892, 0.0549336870, 0.1201973670, 0.2925636210", \
                        "0.0156493800, 0.0170959338, 0.0207699390, 0.0302233482, 0.0549917460, 0.1202655060, 0.2926605600", \
                        "0.0157357980, 0.0171816318, 0.0208545570, 0.0302899662, 0.0550783440, 0.1203549840, 0.2928058380");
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
                    values("0.0179234460, 0.0193597398, 0.0230387850, 0.0324914742, 0.0573037920, 0.1225717920, 0.2949470460", \
                        "0.0178107525, 0.0192466863, 0.0229250115, 0.0323802207, 0.0571900185, 0.1224605385, 0.2948339925", \
                        "0.0176580360, 0.0190934298, 0.0227695950, 0.0322271442, 0.0570369420, 0.1223125020, 0.2946841560", \
                        "0.0175063275, 0.0189420813, 0.0226195065, 0.0320718357, 0.0568855935, 0.1221627735, 0.2945362275", \
                        "0.0173248740, 0.0187586478, 0.0224297730, 0.0318776022, 0.0566915400, 0.1219719600, 0.2943580140", \
                        "0.0172730025, 0.0186817563, 0.0223381215, 0.0317821707, 0.0566133885, 0.1219220685, 0.2943315225", \
                        "0.0179461620, 0.0193336758, 0.0229655610, 0.0324036702, 0.0572431680, 0.1225732680, 0.2950385220");
                }
            }
            max_capacitance : 0.0912800031;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.1776870000, 0.1839430000, 0.1970670000, 0.2275080000, 0.3057970000, 0.5123920000, 1.0587400000", \
                        "0.1823310000, 0.1885880000, 0.2017130000, 0.2321620000, 0.3104420000, 0.5170500000, 1.0633900000", \
                        "0.1929800000, 0.1992210000, 0.2123510000, 0.2427960000, 0.3210740000, 0.5276720000, 1.0740200000", \
                        "0.2136980000, 0.2199490000, 0.2330600000, 0.2635240000, 0.3417880000, 0.5483930000, 1.0947600000", \
                        "0.2424240000, 0.2486780000, 0.2618020000, 0.2922400000, 0.3705290000, 0.5771340000, 1.1234800000", \
                        "0.2756840000, 0.2819310000, 0.2950720000, 0.3255120000, 0.4037960000, 0.6104010000, 1.1567500000", \
                        "0.2989510000, 0.3052060000, 0.3183360000, 0.3487830000, 0.4270760000, 0.6336770000, 1.1800300000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.2221520000, 0.2327010000, 0.2589940000, 0.3262020000, 0.5013940000, 0.9632780000, 2.1844400000", \
                        "0.2267830000, 0.2373320000, 0.2636220000, 0.3308260000, 0.5060140000, 0.9678920000, 2.1890500000", \
                        "0.2375670000, 0.2481180000, 0.2744130000, 0.3416120000, 0.5167890000, 0.9786790000, 2.1998500000", \
                        "0.2573970000, 0.2679490000, 0.2942370000, 0.3614510000, 0.5366270000, 0.9985060000, 2.2196700000", \
                        "0.2838220000, 0.2943690000, 0.3206600000, 0.3878680000, 0.5630450000, 1.0249300000, 2.2461000000", \
                        "0.3127480000, 0.3232930000, 0.3495810000, 0.4167860000, 0.5919700000, 1.0538600000, 2.2750200000", \
                        "0.3265940000, 0.3371400000, 0.3634430000, 0.4306340000, 0.6058210000, 1.0677100000, 2.2888500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0092028800, 0.0147046000, 0.0287511000, 0.0665117000, 0.1689060000, 0.4413850000, 1.1617000000", \
                        "0.0092104500, 0.0147089000, 0.0287573000, 0.0665149000, 0.1689060000, 0.4414000000, 1.1616600000", \
                        "0.0092079000, 0.0147014000, 0.0287575000, 0.0665148000, 0.1689060000, 0.4413850000, 1.1617000000", \
                        "0.0092045000, 0.0147042000, 0.0287573000, 0.0665165000, 0.1689050000, 0.4413910000, 1.1617000000", \
                        "0.0092134900, 0.0147024000, 0.0287617000, 0.0665131000, 0.1688960000, 0.4414050000, 1.1616900000", \
                        "0.0092105300, 0.0147036000, 0.0287605000, 0.0665132000, 0.1688960000, 0.4413980000, 1.1616700000", \
                        "0.0092193800, 0.0147112000, 0.0287680000, 0.0665183000, 0.1689070000, 0.4413870000, 1.1616800000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0157811000, 0.0288128000, 0.0642392000, 0.1582270000, 0.4071780000, 1.0656800000, 2.8075600000", \
                        "0.0157847000, 0.0288363000, 0.0642403000, 0.1582240000, 0.4071520000, 1.0656900000, 2.8075500000", \
                        "0.0157653000, 0.0288250000, 0.0642376000, 0.1582230000, 0.4070910000, 1.0656800000, 2.8075700000", \
                        "0.0157892000, 0.0288251000, 0.0642315000, 0.1582240000, 0.4071510000, 1.0656300000, 2.8075600000", \
                        "0.0157756000, 0.0288115000, 0.0642377000, 0.1581820000, 0.4071870000, 1.0656800000, 2.8075600000", \
                        "0.0157801000, 0.0288124000, 0.0642399000, 0.1582030000, 0.4071780000, 1.0656700000, 2.8075500000", \
                        "0.0157540000, 0.0288173000, 0.0642310000, 0.1582210000, 0.4070650000, 1.0656900000, 2.8075700000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.1483330000, 0.1588550000, 0.1851860000, 0.2525090000, 0.4277540000, 0.8896970000, 2.1108900000", \
                        "0.1532680000, 0.1637890000, 0.1901420000, 0.2574450000, 0.4326870000, 0.8946250000, 2.1158200000", \
                        "0.1662450000, 0.1767620000, 0.2030950000, 0.2704120000, 0.4456540000, 0.9076000000, 2.1287900000", \
                        "0.1984370000, 0.2089560000, 0.2353000000, 0.3026030000, 0.4778450000, 0.9398010000, 2.1609800000", \
                        "0.2743240000, 0.2848300000, 0.3111440000, 0.3784250000, 0.5536890000, 1.0156900000, 2.2368900000", \
                        "0.4200460000, 0.4305910000, 0.4568520000, 0.5241870000, 0.6995540000, 1.1616700000, 2.3829400000", \
                        "0.6623010000, 0.6733650000, 0.6995550000, 0.7670310000, 0.9424420000, 1.4046800000, 2.6260300000");
                }
                related_pin : "RESET_B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0161041000, 0.0289626000, 0.0644247000, 0.1582760000, 0.4071660000, 1.0656700000, 2.8075900000", \
                        "0.0160960000, 0.0289870000, 0.0644112000, 0.1582810000, 0.4071720000, 1.0656600000, 2.8076100000", \
                        "0.0160880000, 0.0289672000, 0.0644240000, 0.1582880000, 0.4071720000, 1.0656700000, 2.8076100000", \
                        "0.0160761000, 0.0289728000, 0.0644150000, 0.1582700000, 0.4071740000, 1.0656800000, 2.8076000000", \
                        "0.0161042000, 0.0289869000, 0.0644305000, 0.1582490000, 0.4071370000, 1.0656500000, 2.8076100000", \
                        "0.0171841000, 0.0295557000, 0.0646999000, 0.1584120000, 0.4071530000, 1.0656500000, 2.8076100000", \
                        "0.0199185000, 0.0311163000, 0.0653230000, 0.1587950000, 0.4071180000, 1.0656900000, 2.8075900000");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0021299806;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0021810500;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0028636740, 0.0028111275, 0.0027953640, 0.0027902925, 0.0027885060, 0.0027897975, 0.0027919980");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0027807975, -0.0027862290, -0.0027821835, -0.0027855765, -0.0027846090, -0.0027808920, -0.0027781515");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020789111;
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1016860000, 0.0270974000, 0.3262190000", \
                        "-0.1990640000, -0.0937921000, 0.1442680000", \
                        "-0.2339490000, -0.1368600000, 0.0811157000");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1720810000, 0.3296960000, 0.5908850000", \
                        "0.2559570000, 0.4093810000, 0.6606260000", \
                        "0.2928140000, 0.4397400000, 0.6841430000");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1836590000, 0.8333333333, 2.5000000000");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        }
}
