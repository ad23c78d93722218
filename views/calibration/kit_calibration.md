# Kit calibration: our characteriser on the kit's own flops

- Command: `make calibrate  (python3 -m alder calibrate)`
- Date: 2026-12-18
- Corner: tt_025C_1v80
- Cells: sky130_fd_sc_hd__dfrbp_1, sky130_fd_sc_hd__dfbbp_1
- Netlist: kit layout extracted: each cell's kit Magic layout ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/<cell>.mag) through our R+C recipe (alder.extract.pex_netlist, as our cells' GDS); sky130_fd_sc_hd__dfrbp_1: the kit GDS cell, extracted the same way, gives the same devices and net capacitances; sky130_fd_sc_hd__dfbbp_1: the kit GDS cell, extracted the same way, gives the same devices and net capacitances; its ports lack RESET_B (a pin text outside its pin rectangle: Magic makes no port of it)
- Characteriser: alder.char.core.characterise_many (flop.jobs, flop.figures), alder/ at commit 7eae6a2
- Internal energy floor: |kit| < 0.01 pJ is compared as a difference (pJ), else as a ratio
- Gate (tests/test_calibration.py): our Liberty of each kit flop (committed beside this report) fresh, its constraints bracketed (calib.bracket), and every range recomputed from it within these bounds, ratios to 5e-05 x |bound|, differences to 0.05 ps / 5e-06 pJ; counts equal

Findings and explanations: [findings.md](findings.md) (written by hand from this report).

## Ratios (ours / kit)

| entry type | count | min | where (min) | max | where (max) |
|---|---|---|---|---|---|
| cell_rise | 392 | 0.98755 | dfbbp_1 CLK->Q_N rising_edge cell_rise[6][0] | 1.271 | dfbbp_1 SET_B->Q_N clear cell_rise[0][6] |
| cell_rise [clear] | 49 | 1.0964 | dfbbp_1 SET_B->Q_N clear cell_rise[4][0] | 1.271 | dfbbp_1 SET_B->Q_N clear cell_rise[0][6] |
| cell_rise [clock] | 196 | 0.98755 | dfbbp_1 CLK->Q_N rising_edge cell_rise[6][0] | 1.262 | dfrbp_1 CLK->Q_N rising_edge cell_rise[0][6] |
| cell_rise [preset] | 147 | 1.022 | dfrbp_1 RESET_B->Q_N preset cell_rise[6][0] | 1.2635 | dfrbp_1 RESET_B->Q_N preset cell_rise[0][6] |
| cell_fall | 392 | 0.99182 | dfrbp_1 RESET_B->Q clear cell_fall[6][0] | 1.1714 | dfbbp_1 CLK->Q_N rising_edge cell_fall[0][0] |
| cell_fall [clear] | 147 | 0.99182 | dfrbp_1 RESET_B->Q clear cell_fall[6][0] | 1.1558 | dfbbp_1 RESET_B->Q clear cell_fall[0][0] |
| cell_fall [clock] | 196 | 0.99572 | dfbbp_1 CLK->Q rising_edge cell_fall[6][0] | 1.1714 | dfbbp_1 CLK->Q_N rising_edge cell_fall[0][0] |
| cell_fall [preset] | 49 | 1.0705 | dfbbp_1 SET_B->Q preset cell_fall[4][6] | 1.1444 | dfbbp_1 SET_B->Q preset cell_fall[0][1] |
| rise_transition | 392 | 1.173 | dfbbp_1 SET_B->Q_N clear rise_transition[6][2] | 1.334 | dfrbp_1 CLK->Q_N rising_edge rise_transition[5][3] |
| rise_transition [clear] | 49 | 1.173 | dfbbp_1 SET_B->Q_N clear rise_transition[6][2] | 1.3042 | dfbbp_1 SET_B->Q_N clear rise_transition[6][5] |
| rise_transition [clock] | 196 | 1.2357 | dfrbp_1 CLK->Q rising_edge rise_transition[0][0] | 1.334 | dfrbp_1 CLK->Q_N rising_edge rise_transition[5][3] |
| rise_transition [preset] | 147 | 1.1895 | dfbbp_1 SET_B->Q preset rise_transition[6][1] | 1.3273 | dfrbp_1 RESET_B->Q_N preset rise_transition[4][3] |
| fall_transition | 392 | 0.99591 | dfrbp_1 CLK->Q rising_edge fall_transition[1][6] | 1.4887 | dfbbp_1 SET_B->Q_N clear fall_transition[2][0] |
| fall_transition [clear] | 147 | 1.0008 | dfrbp_1 RESET_B->Q clear fall_transition[2][6] | 1.4887 | dfbbp_1 SET_B->Q_N clear fall_transition[2][0] |
| fall_transition [clock] | 196 | 0.99591 | dfrbp_1 CLK->Q rising_edge fall_transition[1][6] | 1.3344 | dfbbp_1 CLK->Q rising_edge fall_transition[6][0] |
| fall_transition [preset] | 49 | 1.0634 | dfbbp_1 SET_B->Q preset fall_transition[3][6] | 1.3342 | dfbbp_1 SET_B->Q preset fall_transition[1][0] |
| rise_power [arc clear] | 28 | 1.1246 | dfbbp_1 Q_N power related SET_B rise_power[2][6] | 2.8466 | dfbbp_1 Q_N power related SET_B rise_power[4][3] |
| rise_power [arc clock] | 126 | -2.8907 | dfbbp_1 Q power related CLK rise_power[2][0] | 4.1198 | dfbbp_1 Q_N power related CLK rise_power[5][3] |
| rise_power [arc preset] | 92 | 1.059 | dfbbp_1 Q_N power related RESET_B rise_power[6][6] | 5.0626 | dfbbp_1 Q_N power related RESET_B rise_power[6][2] |
| rise_power [input pin] | 14 | 0.72736 | dfbbp_1 CLK power rise_power[5] | 1.0822 | dfrbp_1 CLK power rise_power[2] |
| fall_power [arc clear] | 98 | 0.26834 | dfbbp_1 Q power related RESET_B fall_power[6][4] | 3.3455 | dfrbp_1 Q power related RESET_B fall_power[6][2] |
| fall_power [arc clock] | 98 | -3.1881 | dfbbp_1 Q_N power related CLK fall_power[2][0] | 1.6459 | dfrbp_1 Q power related CLK fall_power[0][5] |
| fall_power [arc preset] | 35 | 0.67725 | dfbbp_1 Q power related SET_B fall_power[6][4] | 3.314 | dfbbp_1 Q power related SET_B fall_power[0][2] |
| fall_power [input pin] | 21 | 0.95993 | dfbbp_1 CLK power fall_power[6] | 1.2578 | dfbbp_1 RESET_B power fall_power[2] |
| capacitance | 7 | 1.0884 | dfrbp_1 pin D capacitance | 1.1816 | dfbbp_1 pin SET_B capacitance |
| rise_capacitance | 7 | 1.0591 | dfbbp_1 pin RESET_B rise_capacitance | 1.1565 | dfbbp_1 pin SET_B rise_capacitance |
| fall_capacitance | 7 | 1.104 | dfrbp_1 pin D fall_capacitance | 1.2168 | dfbbp_1 pin CLK fall_capacitance |
| leakage_power | 32 | 1.0156 | dfbbp_1 when !SET_B&!RESET_B&!CLK&!D&Q&!Q_N | 2.3529 | dfrbp_1 when RESET_B&CLK&D&Q&!Q_N |
| cell_leakage_power | 2 | 1.6271 | dfbbp_1 cell_leakage_power | 1.639 | dfrbp_1 cell_leakage_power |
| max_capacitance | 4 | 0.76094 | dfrbp_1 pin Q_N max_capacitance | 0.77813 | dfrbp_1 pin Q max_capacitance |
| area | 2 | 1 | dfbbp_1 area | 1 | dfbbp_1 area |

## Differences (ours - kit)

| entry type | unit | count | min | where (min) | max | where (max) |
|---|---|---|---|---|---|---|
| rise_power [arc clear] | pJ | 23 | +0.00000 | dfbbp_1 Q power related RESET_B rise_power | +0.05354 | dfbbp_1 Q_N power related SET_B rise_power[0][0] |
| rise_power [arc clock] | pJ | 70 | +0.03283 | dfrbp_1 Q power related CLK rise_power[6][2] | +0.04454 | dfbbp_1 Q power related CLK rise_power[5][1] |
| rise_power [arc preset] | pJ | 55 | +0.04092 | dfrbp_1 Q_N power related RESET_B rise_power[4][2] | +0.05075 | dfbbp_1 Q_N power related RESET_B rise_power[0][0] |
| rise_power [input pin] | pJ | 35 | -0.00887 | dfbbp_1 SET_B power rise_power[0] | +0.00864 | dfbbp_1 D power rise_power[2] |
| fall_power [arc clear] | pJ | 49 | -0.00592 | dfrbp_1 Q power related RESET_B fall_power[5][4] | +0.04763 | dfbbp_1 Q power related RESET_B fall_power[0][0] |
| fall_power [arc clock] | pJ | 98 | -0.01734 | dfrbp_1 Q_N power related CLK fall_power[6][4] | +0.03686 | dfbbp_1 Q_N power related CLK fall_power[5][1] |
| fall_power [arc preset] | pJ | 16 | +0.00000 | dfbbp_1 Q_N power related RESET_B fall_power | +0.05037 | dfbbp_1 Q power related SET_B fall_power[0][0] |
| fall_power [input pin] | pJ | 28 | +0.00046 | dfrbp_1 RESET_B power fall_power[6] | +0.00877 | dfbbp_1 D power fall_power[0] |
| setup_rising | ns | 36 | -0.0206 | dfbbp_1 D/CLK setup_rising rise_constraint[0][2] | +0.1199 | dfbbp_1 D/CLK setup_rising fall_constraint[2][2] |
| hold_rising | ns | 36 | -0.0770 | dfbbp_1 D/CLK hold_rising fall_constraint[2][2] | +0.0150 | dfbbp_1 D/CLK hold_rising rise_constraint[0][2] |
| recovery_rising | ns | 27 | -0.0392 | dfbbp_1 RESET_B/CLK recovery_rising rise_constraint[0][2] | +0.0784 | dfbbp_1 SET_B/CLK recovery_rising rise_constraint[2][2] |
| removal_rising | ns | 27 | -0.0364 | dfbbp_1 RESET_B/CLK removal_rising rise_constraint[2][0] | +0.0295 | dfbbp_1 RESET_B/CLK removal_rising rise_constraint[0][2] |
| min_pulse_width | ns | 21 | +0.0000 | dfbbp_1 CLK/CLK min_pulse_width fall_constraint[2] | +0.0926 | dfrbp_1 RESET_B/RESET_B min_pulse_width fall_constraint[0] |
| non_seq_setup_rising | ns | 18 | -0.0388 | dfbbp_1 RESET_B/SET_B non_seq_setup_rising rise_constraint[2][2] | +0.0456 | dfbbp_1 SET_B/RESET_B non_seq_setup_rising rise_constraint[2][2] |
| non_seq_hold_rising | ns | 18 | -0.0388 | dfbbp_1 SET_B/RESET_B non_seq_hold_rising rise_constraint[2][2] | +0.0456 | dfbbp_1 RESET_B/SET_B non_seq_hold_rising rise_constraint[2][2] |

## Beside the independent bench

| figure | independent bench | ours | inside |
|---|---|---|---|
| delays (cell_rise, cell_fall) | 0.96-1.27x | 0.988-1.271x (low: dfbbp_1 CLK->Q_N rising_edge cell_rise[6][0]; high: dfbbp_1 SET_B->Q_N clear cell_rise[0][6]) | NO |
| transitions | 0.94-1.34x | 0.996-1.489x (low: dfrbp_1 CLK->Q rising_edge fall_transition[1][6]; high: dfbbp_1 SET_B->Q_N clear fall_transition[2][0]) | NO |
| pin capacitance | 0.98-1.13x | 1.059-1.217x (low: dfbbp_1 pin RESET_B rise_capacitance; high: dfbbp_1 pin CLK fall_capacitance) | NO |
| leakage (per state and cell) | 1-2.4x | 1.016-2.353x (low: dfbbp_1 when !SET_B&!RESET_B&!CLK&!D&Q&!Q_N; high: dfrbp_1 when RESET_B&CLK&D&Q&!Q_N) | yes |
| constraints | within 0.12 ns | within 0.120 ns (worst: dfbbp_1 D/CLK setup_rising fall_constraint[2][2]) | yes |

## Non-seq points (dfbbp_1: our race criterion, alder/char/race.py, against the kit)

| pin / related | timing_type | table | [i][j] | related slew | constrained slew | ours ns | kit ns | ours - kit ns |
|---|---|---|---|---|---|---|---|---|
| RESET_B / SET_B | non_seq_setup_rising | rise_constraint | [0][0] | 0.01 | 0.01 | -0.1083 | -0.1042 | -0.0041 |
| RESET_B / SET_B | non_seq_setup_rising | rise_constraint | [0][1] | 0.01 | 0.5 | -0.0773 | -0.0609 | -0.0165 |
| RESET_B / SET_B | non_seq_setup_rising | rise_constraint | [0][2] | 0.01 | 1.5 | -0.1096 | -0.0751 | -0.0345 |
| RESET_B / SET_B | non_seq_setup_rising | rise_constraint | [1][0] | 0.5 | 0.01 | -0.2345 | -0.2269 | -0.0076 |
| RESET_B / SET_B | non_seq_setup_rising | rise_constraint | [1][1] | 0.5 | 0.5 | -0.1833 | -0.1677 | -0.0156 |
| RESET_B / SET_B | non_seq_setup_rising | rise_constraint | [1][2] | 0.5 | 1.5 | -0.2083 | -0.1758 | -0.0325 |
| RESET_B / SET_B | non_seq_setup_rising | rise_constraint | [2][0] | 1.5 | 0.01 | -0.3467 | -0.3310 | -0.0156 |
| RESET_B / SET_B | non_seq_setup_rising | rise_constraint | [2][1] | 1.5 | 0.5 | -0.2750 | -0.2535 | -0.0215 |
| RESET_B / SET_B | non_seq_setup_rising | rise_constraint | [2][2] | 1.5 | 1.5 | -0.2871 | -0.2482 | -0.0388 |
| RESET_B / SET_B | non_seq_hold_rising | rise_constraint | [0][0] | 0.01 | 0.01 | 0.1465 | 0.1375 | +0.0090 |
| RESET_B / SET_B | non_seq_hold_rising | rise_constraint | [0][1] | 0.01 | 0.5 | 0.1201 | 0.1039 | +0.0161 |
| RESET_B / SET_B | non_seq_hold_rising | rise_constraint | [0][2] | 0.01 | 1.5 | 0.1667 | 0.1865 | -0.0198 |
| RESET_B / SET_B | non_seq_hold_rising | rise_constraint | [1][0] | 0.5 | 0.01 | 0.2797 | 0.2687 | +0.0110 |
| RESET_B / SET_B | non_seq_hold_rising | rise_constraint | [1][1] | 0.5 | 0.5 | 0.2326 | 0.2144 | +0.0182 |
| RESET_B / SET_B | non_seq_hold_rising | rise_constraint | [1][2] | 0.5 | 1.5 | 0.2688 | 0.2482 | +0.0207 |
| RESET_B / SET_B | non_seq_hold_rising | rise_constraint | [2][0] | 1.5 | 0.01 | 0.4222 | 0.3985 | +0.0236 |
| RESET_B / SET_B | non_seq_hold_rising | rise_constraint | [2][1] | 1.5 | 0.5 | 0.3536 | 0.3247 | +0.0289 |
| RESET_B / SET_B | non_seq_hold_rising | rise_constraint | [2][2] | 1.5 | 1.5 | 0.3723 | 0.3267 | +0.0456 |
| SET_B / RESET_B | non_seq_setup_rising | rise_constraint | [0][0] | 0.01 | 0.01 | 0.1465 | 0.1375 | +0.0090 |
| SET_B / RESET_B | non_seq_setup_rising | rise_constraint | [0][1] | 0.01 | 0.5 | 0.2797 | 0.2687 | +0.0110 |
| SET_B / RESET_B | non_seq_setup_rising | rise_constraint | [0][2] | 0.01 | 1.5 | 0.4222 | 0.3985 | +0.0236 |
| SET_B / RESET_B | non_seq_setup_rising | rise_constraint | [1][0] | 0.5 | 0.01 | 0.1201 | 0.1039 | +0.0161 |
| SET_B / RESET_B | non_seq_setup_rising | rise_constraint | [1][1] | 0.5 | 0.5 | 0.2326 | 0.2144 | +0.0182 |
| SET_B / RESET_B | non_seq_setup_rising | rise_constraint | [1][2] | 0.5 | 1.5 | 0.3536 | 0.3247 | +0.0289 |
| SET_B / RESET_B | non_seq_setup_rising | rise_constraint | [2][0] | 1.5 | 0.01 | 0.1667 | 0.1865 | -0.0198 |
| SET_B / RESET_B | non_seq_setup_rising | rise_constraint | [2][1] | 1.5 | 0.5 | 0.2688 | 0.2482 | +0.0207 |
| SET_B / RESET_B | non_seq_setup_rising | rise_constraint | [2][2] | 1.5 | 1.5 | 0.3723 | 0.3267 | +0.0456 |
| SET_B / RESET_B | non_seq_hold_rising | rise_constraint | [0][0] | 0.01 | 0.01 | -0.1083 | -0.1042 | -0.0041 |
| SET_B / RESET_B | non_seq_hold_rising | rise_constraint | [0][1] | 0.01 | 0.5 | -0.2345 | -0.2269 | -0.0076 |
| SET_B / RESET_B | non_seq_hold_rising | rise_constraint | [0][2] | 0.01 | 1.5 | -0.3467 | -0.3310 | -0.0156 |
| SET_B / RESET_B | non_seq_hold_rising | rise_constraint | [1][0] | 0.5 | 0.01 | -0.0773 | -0.0609 | -0.0165 |
| SET_B / RESET_B | non_seq_hold_rising | rise_constraint | [1][1] | 0.5 | 0.5 | -0.1833 | -0.1677 | -0.0156 |
| SET_B / RESET_B | non_seq_hold_rising | rise_constraint | [1][2] | 0.5 | 1.5 | -0.2750 | -0.2535 | -0.0215 |
| SET_B / RESET_B | non_seq_hold_rising | rise_constraint | [2][0] | 1.5 | 0.01 | -0.1096 | -0.0751 | -0.0345 |
| SET_B / RESET_B | non_seq_hold_rising | rise_constraint | [2][1] | 1.5 | 0.5 | -0.2083 | -0.1758 | -0.0325 |
| SET_B / RESET_B | non_seq_hold_rising | rise_constraint | [2][2] | 1.5 | 1.5 | -0.2871 | -0.2482 | -0.0388 |

## The kit has, we do not

- dfrbp_1: cell(sky130_fd_sc_hd__dfrbp_1)/cell_footprint
- dfrbp_1: cell(sky130_fd_sc_hd__dfrbp_1)/driver_waveform_fall
- dfrbp_1: cell(sky130_fd_sc_hd__dfrbp_1)/driver_waveform_rise
- dfrbp_1: cell(sky130_fd_sc_hd__dfrbp_1)/pin(CLK)/timing()[related_pin=CLK][timing_type=min_pulse_width]/sim_opt
- dfrbp_1: cell(sky130_fd_sc_hd__dfrbp_1)/pin(D)/timing()[related_pin=CLK][timing_type=hold_rising]/sim_opt
- dfrbp_1: cell(sky130_fd_sc_hd__dfrbp_1)/pin(D)/timing()[related_pin=CLK][timing_type=setup_rising]/sim_opt
- dfrbp_1: cell(sky130_fd_sc_hd__dfrbp_1)/pin(RESET_B)/timing()[related_pin=CLK][timing_type=recovery_rising]/sim_opt
- dfrbp_1: cell(sky130_fd_sc_hd__dfrbp_1)/pin(RESET_B)/timing()[related_pin=CLK][timing_type=removal_rising]/sim_opt
- dfrbp_1: cell(sky130_fd_sc_hd__dfrbp_1)/pin(RESET_B)/timing()[related_pin=RESET_B][timing_type=min_pulse_width]/sim_opt
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/cell_footprint
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/driver_waveform_fall
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/driver_waveform_rise
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/pin(CLK)/timing()[related_pin=CLK][timing_type=min_pulse_width]/sim_opt
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/pin(D)/timing()[related_pin=CLK][timing_type=hold_rising]/sim_opt
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/pin(D)/timing()[related_pin=CLK][timing_type=setup_rising]/sim_opt
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/pin(RESET_B)/timing()[related_pin=CLK][timing_type=recovery_rising]/sim_opt
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/pin(RESET_B)/timing()[related_pin=CLK][timing_type=removal_rising]/sim_opt
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/pin(RESET_B)/timing()[related_pin=RESET_B][timing_type=min_pulse_width]/sim_opt
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/pin(RESET_B)/timing()[related_pin=SET_B][timing_type=non_seq_hold_rising]/sim_opt
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/pin(RESET_B)/timing()[related_pin=SET_B][timing_type=non_seq_setup_rising]/sim_opt
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/pin(SET_B)/timing()[related_pin=CLK][timing_type=recovery_rising]/sim_opt
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/pin(SET_B)/timing()[related_pin=CLK][timing_type=removal_rising]/sim_opt
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/pin(SET_B)/timing()[related_pin=RESET_B][timing_type=non_seq_hold_rising]/sim_opt
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/pin(SET_B)/timing()[related_pin=RESET_B][timing_type=non_seq_setup_rising]/sim_opt
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/pin(SET_B)/timing()[related_pin=SET_B][timing_type=min_pulse_width]/sim_opt

## We have, the kit does not

- none

## Not compared: other shape or grid, or a text attribute that differs

- dfrbp_1: cell(sky130_fd_sc_hd__dfrbp_1)/pin(Q)/max_transition: ours 1.5, kit 1.50577
- dfrbp_1: cell(sky130_fd_sc_hd__dfrbp_1)/pin(Q_N)/max_transition: ours 1.5, kit 1.50038
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/pin(Q)/max_transition: ours 1.5, kit 1.50259
- dfbbp_1: cell(sky130_fd_sc_hd__dfbbp_1)/pin(Q_N)/max_transition: ours 1.5, kit 1.50048
