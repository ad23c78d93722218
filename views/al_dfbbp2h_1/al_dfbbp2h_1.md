# al_dfbbp2h_1

![layout of al_dfbbp2h_1](../../build/al_dfbbp2h_1/al_dfbbp2h_1.png)

*Layout rendered at build time from `build/al_dfbbp2h_1/al_dfbbp2h_1.gds` (`make CELL=al_dfbbp2h_1 datasheet`).*

## Function

Flip-flop: `IQ <= D` on `CLK` (rising edge); `!RESET_B` forces IQ = 0; `!SET_B` forces IQ = 1; both active: IQ = 1, IQ_N = 0 (clear_preset_var1 H, var2 L); `Q = IQ`, `Q_N = IQ_N`.

## Pins

| pin | direction | capacitance tt (pF) |
|---|---|---|
| CLK | input | 0.0018597361 |
| D | input | 0.0014872389 |
| SET_B | input | 0.0047862056 |
| RESET_B | input | 0.0030065917 |
| Q | output | |
| Q_N | output | |
| VPWR, VGND | power, ground (met1 rails) | |
| VPB, VNB | nwell, substrate | |

Capacitance from the committed Liberty `views/al_dfbbp2h_1/al_dfbbp2h_1__tt_025C_1v80.lib` (written by `make CELL=al_dfbbp2h_1 views`; `make CELL=al_dfbbp2h_1 lib` compares it with a fresh run).

## Size

| cell | sites | width x height (um) |
|---|---|---|
| al_dfbbp2h_1 | 13 | 5.98 x 5.44 |
| sky130_fd_sc_hd__dfbbp_1 (kit LEF) | 26 | 11.96 x 2.72 |
| sky130_fd_sc_hd__dfrbp_1 (kit LEF) | 23 | 10.58 x 2.72 |

Ours: the layout's boundary (`build/al_dfbbp2h_1/al_dfbbp2h_1.gds`, drawn by `make CELL=al_dfbbp2h_1 gds`); the kit's: its LEF (`sky130_fd_sc_hd.lef`).

## Transistors (schematic)

| device | count |
|---|---|
| sky130_fd_pr__nfet_01v8 | 12 |
| sky130_fd_pr__pfet_01v8_hvt | 18 |
| sky130_fd_pr__special_nfet_01v8 | 6 |
| total | 36 |

Counted in the hand schematic `cells/al_dfbbp2h_1/al_dfbbp2h_1.spice` by `make CELL=al_dfbbp2h_1 datasheet`.

## Timing, energy and leakage, tt, 1.80 V, 25 C

Delays and energies at the tables' middle point (the kit's grid: slew index 3, load index 3);
constraints at the constraint grid's [0][0] (0.01 ns slews) and [1][1] (0.5 ns); pulse widths
at [0] and [1] (a pulse is never narrower than its full-swing ramp, slew / 0.6).
The non-seq tables follow the band criterion of alder.char.race, not the 10% push-out of violation_delay_degrade_pct: setup, the output never leaves the value the winner forces by 10% of VDD; hold, it comes within 10% of VDD of the loser's value and never leaves it again (as the Liberty says at those tables).

Ours from the committed Liberty `views/al_dfbbp2h_1/al_dfbbp2h_1__tt_025C_1v80.lib` (written by `make CELL=al_dfbbp2h_1 views`; `make CELL=al_dfbbp2h_1 lib` compares it with a fresh run); the kit's from its Liberty `sky130_fd_sc_hd__tt_025C_1v80.lib`.

| figure | unit | al_dfbbp2h_1 | sky130_fd_sc_hd__dfbbp_1 | ours/kit |
|---|---|---|---|---|
| CLK->Q cell_rise | ns | 0.5058 | 0.5633 | 0.90 |
| CLK->Q cell_fall | ns | 0.4891 | 0.4850 | 1.01 |
| CLK->Q rise_transition | ns | 0.1892 | 0.0945 | 2.00 |
| CLK->Q fall_transition | ns | 0.1189 | 0.0546 | 2.18 |
| RESET_B->Q cell_fall (clear) | ns | 0.3689 | 0.3859 | 0.96 |
| SET_B->Q cell_rise (preset) | ns | 0.3716 | 0.4369 | 0.85 |
| SET_B->Q cell_fall (preset) | ns | 0.1384 | 0.2763 | 0.50 |
| CLK->Q_N cell_rise | ns | 0.5907 | 0.4592 | 1.29 |
| CLK->Q_N cell_fall | ns | 0.5041 | 0.4994 | 1.01 |
| CLK->Q_N rise_transition | ns | 0.1820 | 0.1093 | 1.66 |
| CLK->Q_N fall_transition | ns | 0.0771 | 0.0840 | 0.92 |
| RESET_B->Q_N cell_rise (preset) | ns | 0.4664 | 0.3622 | 1.29 |
| SET_B->Q_N cell_rise (clear) | ns | 0.2390 | 0.2523 | 0.95 |
| SET_B->Q_N cell_fall (clear) | ns | 0.2920 | 0.3759 | 0.78 |
| setup D rise [0][0] | ns | 0.0954 | 0.0716 | 1.33 |
| setup D rise [1][1] | ns | 0.1066 | 0.1058 | 1.01 |
| setup D fall [0][0] | ns | 0.2266 | 0.1705 | 1.33 |
| setup D fall [1][1] | ns | 0.2709 | 0.2498 | 1.08 |
| hold D rise [0][0] | ns | -0.0410 | -0.0468 | 0.88 |
| hold D rise [1][1] | ns | -0.0748 | -0.0859 | 0.87 |
| hold D fall [0][0] | ns | -0.0756 | -0.0859 | 0.88 |
| hold D fall [1][1] | ns | -0.1416 | -0.1848 | 0.77 |
| recovery RESET_B [0][0] | ns | -0.2380 | 0.0643 | - |
| recovery RESET_B [1][1] | ns | -0.2947 | 0.0679 | - |
| removal RESET_B [0][0] | ns | 0.3071 | -0.0383 | - |
| removal RESET_B [1][1] | ns | 0.5600 | -0.0419 | - |
| recovery SET_B [0][0] | ns | -0.0875 | -0.0395 | 2.22 |
| recovery SET_B [1][1] | ns | -0.1253 | -0.0737 | 1.70 |
| removal SET_B [0][0] | ns | 0.1262 | 0.1167 | 1.08 |
| removal SET_B [1][1] | ns | 0.1752 | 0.1656 | 1.06 |
| non-seq setup RESET_B vs SET_B [0][0] | ns | 0.0515 | -0.1042 | - |
| non-seq setup RESET_B vs SET_B [1][1] | ns | 0.1568 | -0.1677 | - |
| non-seq hold RESET_B vs SET_B [0][0] | ns | 0.0218 | 0.1375 | 0.16 |
| non-seq hold RESET_B vs SET_B [1][1] | ns | 0.0429 | 0.2144 | 0.20 |
| non-seq setup SET_B vs RESET_B [0][0] | ns | 0.0218 | 0.1375 | 0.16 |
| non-seq setup SET_B vs RESET_B [1][1] | ns | 0.0429 | 0.2144 | 0.20 |
| non-seq hold SET_B vs RESET_B [0][0] | ns | 0.0515 | -0.1042 | - |
| non-seq hold SET_B vs RESET_B [1][1] | ns | 0.1568 | -0.1677 | - |
| min pulse width CLK high [0] | ns | 0.1921 | 0.2093 | 0.92 |
| min pulse width CLK high [1] | ns | 0.8333 | 0.8333 | 1.00 |
| min pulse width CLK low [0] | ns | 0.3732 | 0.2697 | 1.38 |
| min pulse width CLK low [1] | ns | 0.8333 | 0.8333 | 1.00 |
| min pulse width RESET_B low [0] | ns | 0.3326 | 0.2181 | 1.52 |
| min pulse width RESET_B low [1] | ns | 0.8333 | 0.8333 | 1.00 |
| min pulse width SET_B low [0] | ns | 0.3322 | 0.2522 | 1.32 |
| min pulse width SET_B low [1] | ns | 0.8333 | 0.8333 | 1.00 |
| CLK capacitance | pF | 0.0019 | 0.0018 | 1.04 |
| D capacitance | pF | 0.0015 | 0.0016 | 0.93 |
| RESET_B capacitance | pF | 0.0030 | 0.0016 | 1.88 |
| SET_B capacitance | pF | 0.0048 | 0.0034 | 1.39 |
| CLK pin rise_power (output still) | pJ | 0.0160 | 0.0275 | - |
| CLK pin fall_power (output still) | pJ | 0.0204 | 0.0226 | - |
| CLK->Q rise_power | pJ | 0.0456 | 0.0123 | - |
| CLK->Q fall_power | pJ | 0.0149 | 0.0113 | - |
| Q max_capacitance | pF | 0.0490 | 0.1685 | 0.29 |
| Q_N max_capacitance | pF | 0.0807 | 0.1538 | 0.52 |
| cell_leakage_power | nW | 0.0164 | 0.0136 | 1.21 |

## Timing, energy and leakage, ss, 1.60 V, 100 C

Delays and energies at the tables' middle point (the kit's grid: slew index 3, load index 3);
constraints at the constraint grid's [0][0] (0.01 ns slews) and [1][1] (2.5 ns); pulse widths
at [0] and [1] (a pulse is never narrower than its full-swing ramp, slew / 0.6).
The non-seq tables follow the band criterion of alder.char.race, not the 10% push-out of violation_delay_degrade_pct: setup, the output never leaves the value the winner forces by 10% of VDD; hold, it comes within 10% of VDD of the loser's value and never leaves it again (as the Liberty says at those tables).

Ours from the committed Liberty `views/al_dfbbp2h_1/al_dfbbp2h_1__ss_100C_1v60.lib` (written by `make CELL=al_dfbbp2h_1 views`; `make CELL=al_dfbbp2h_1 lib` compares it with a fresh run); the kit's from its Liberty `sky130_fd_sc_hd__ss_100C_1v60.lib`.

| figure | unit | al_dfbbp2h_1 | sky130_fd_sc_hd__dfbbp_1 | ours/kit |
|---|---|---|---|---|
| CLK->Q cell_rise | ns | 0.8729 | 1.1265 | 0.77 |
| CLK->Q cell_fall | ns | 0.8340 | 1.0303 | 0.81 |
| CLK->Q rise_transition | ns | 0.3275 | 0.2080 | 1.57 |
| CLK->Q fall_transition | ns | 0.2385 | 0.1379 | 1.73 |
| RESET_B->Q cell_fall (clear) | ns | 0.6622 | 0.7881 | 0.84 |
| SET_B->Q cell_rise (preset) | ns | 0.7493 | 0.9274 | 0.81 |
| SET_B->Q cell_fall (preset) | ns | 0.2824 | 0.5974 | 0.47 |
| CLK->Q_N cell_rise | ns | 1.0148 | 0.9648 | 1.05 |
| CLK->Q_N cell_fall | ns | 0.8805 | 1.0254 | 0.86 |
| CLK->Q_N rise_transition | ns | 0.3618 | 0.2362 | 1.53 |
| CLK->Q_N fall_transition | ns | 0.1709 | 0.1866 | 0.92 |
| RESET_B->Q_N cell_rise (preset) | ns | 0.8313 | 0.7251 | 1.15 |
| SET_B->Q_N cell_rise (clear) | ns | 0.4581 | 0.5341 | 0.86 |
| SET_B->Q_N cell_fall (clear) | ns | 0.5487 | 0.8517 | 0.64 |
| setup D rise [0][0] | ns | 0.1545 | 0.1485 | 1.04 |
| setup D rise [1][1] | ns | 0.3025 | 0.3389 | 0.89 |
| setup D fall [0][0] | ns | 0.3902 | 0.3993 | 0.98 |
| setup D fall [1][1] | ns | 0.7401 | 0.6667 | 1.11 |
| hold D rise [0][0] | ns | -0.0718 | -0.1060 | 0.68 |
| hold D rise [1][1] | ns | -0.2381 | -0.2928 | 0.81 |
| hold D fall [0][0] | ns | -0.1059 | -0.2049 | 0.52 |
| hold D fall [1][1] | ns | -0.4914 | -0.5601 | 0.88 |
| recovery RESET_B [0][0] | ns | -0.3860 | 0.1082 | - |
| recovery RESET_B [1][1] | ns | -0.4937 | 0.1137 | - |
| removal RESET_B [0][0] | ns | 0.4986 | -0.0493 | - |
| removal RESET_B [1][1] | ns | 1.7807 | -0.0438 | - |
| recovery SET_B [0][0] | ns | -0.1384 | -0.0786 | 1.76 |
| recovery SET_B [1][1] | ns | -0.2679 | -0.1976 | 1.36 |
| removal SET_B [0][0] | ns | 0.2400 | 0.2364 | 1.02 |
| removal SET_B [1][1] | ns | 0.5269 | 0.4799 | 1.10 |
| non-seq setup RESET_B vs SET_B [0][0] | ns | 0.0556 | -0.2342 | - |
| non-seq setup RESET_B vs SET_B [1][1] | ns | 0.3477 | -0.5345 | - |
| non-seq hold RESET_B vs SET_B [0][0] | ns | 0.0852 | 0.3133 | 0.27 |
| non-seq hold RESET_B vs SET_B [1][1] | ns | 0.5195 | 0.6886 | 0.75 |
| non-seq setup SET_B vs RESET_B [0][0] | ns | 0.0852 | 0.3133 | 0.27 |
| non-seq setup SET_B vs RESET_B [1][1] | ns | 0.5195 | 0.6886 | 0.75 |
| non-seq hold SET_B vs RESET_B [0][0] | ns | 0.0556 | -0.2342 | - |
| non-seq hold SET_B vs RESET_B [1][1] | ns | 0.3477 | -0.5345 | - |
| min pulse width CLK high [0] | ns | 0.3238 | 0.4346 | 0.75 |
| min pulse width CLK high [1] | ns | 4.1667 | 4.1667 | 1.00 |
| min pulse width CLK low [0] | ns | 0.6243 | 0.3423 | 1.82 |
| min pulse width CLK low [1] | ns | 4.1667 | 4.1667 | 1.00 |
| min pulse width RESET_B low [0] | ns | 0.5118 | 0.4379 | 1.17 |
| min pulse width RESET_B low [1] | ns | 4.1667 | 4.1667 | 1.00 |
| min pulse width SET_B low [0] | ns | 0.5303 | 0.5301 | 1.00 |
| min pulse width SET_B low [1] | ns | 4.1667 | 4.1667 | 1.00 |
| CLK capacitance | pF | 0.0018 | 0.0017 | 1.09 |
| D capacitance | pF | 0.0014 | 0.0015 | 0.97 |
| RESET_B capacitance | pF | 0.0029 | 0.0015 | 1.90 |
| SET_B capacitance | pF | 0.0046 | 0.0032 | 1.45 |
| CLK pin rise_power (output still) | pJ | 0.0127 | 0.0183 | - |
| CLK pin fall_power (output still) | pJ | 0.0161 | 0.0166 | - |
| CLK->Q rise_power | pJ | 0.0418 | 0.0119 | - |
| CLK->Q fall_power | pJ | 0.0066 | 0.0112 | - |
| Q max_capacitance | pF | 0.0134 | 0.1071 | 0.13 |
| Q_N max_capacitance | pF | 0.0574 | 0.0989 | 0.58 |
| cell_leakage_power | nW | 0.0322 | 21.8809 | 0.00 |

The kit's ss_100C_1v60 cell_leakage_power of sky130_fd_sc_hd__dfbbp_1 (21.8809 nW) is not what the kit's own netlist and models give at this corner: our leakage deck gives 0.0173 nW on its schematic netlist and 0.0418 nW on its layout extracted (`python3 -m alder calibrate --leakage ss_100C_1v60`, views/calibration/kit_leakage__ss_100C_1v60.md); ours sits beside those, not beside the kit Liberty's.

## Single-event upset, tt, 1.80 V, 25 C

Critical charge of the weakest storage net and the weakest clock net, double-exponential strike 5/100 ps
(every net, both clock phases and stored values: `al_dfbbp2h_1.strike.md`, `make CELL=al_dfbbp2h_1 strike`);
phase H: clock held after its edge, L: clock back; in/out: the strike's current into or out of the net.

| netlist | worst storage net | Qcrit (fC) | worst clock net | Qcrit (fC) |
|---|---|---|---|---|
| al_dfbbp2h_1 | n12 (L, stores 1, out) | 10.72 | ckb (L, stores 1, out) | 24.65 |
| sky130_fd_sc_hd__dfrtp_1 (kit netlist) | a_1217_47 (L, stores 1, out) | 7.46 | a_27_47 (L, stores 1, out) | 17.43 |
| sky130_fd_sc_hd__dfrtp_1 (our R+C extraction) | a_1217_47 (L, stores 1, out) | 10.50 | a_27_47 (L, stores 1, out) | 26.14 |

Views: `views/al_dfbbp2h_1/` (LEF, Liberty tt and ss, Verilog with specify). Generated by `make CELL=al_dfbbp2h_1 datasheet` (into `build/al_dfbbp2h_1/al_dfbbp2h_1.md`; `make CELL=al_dfbbp2h_1 views` writes it here); do not edit.
