# al_dfrbp2h_1

![layout of al_dfrbp2h_1](../../build/al_dfrbp2h_1/al_dfrbp2h_1.png)

*Layout rendered at build time from `build/al_dfrbp2h_1/al_dfrbp2h_1.gds` (`make CELL=al_dfrbp2h_1 datasheet`).*

## Function

Flip-flop: `IQ <= D` on `CLK` (rising edge); `!RESET_B` forces IQ = 0; `Q = IQ`, `Q_N = IQ_N`.

## Pins

| pin | direction | capacitance tt (pF) |
|---|---|---|
| CLK | input | 0.0018595639 |
| D | input | 0.0015810639 |
| RESET_B | input | 0.0030014250 |
| Q | output | |
| Q_N | output | |
| VPWR, VGND | power, ground (met1 rails) | |
| VPB, VNB | nwell, substrate | |

Capacitance from the committed Liberty `views/al_dfrbp2h_1/al_dfrbp2h_1__tt_025C_1v80.lib` (written by `make CELL=al_dfrbp2h_1 views`; `make CELL=al_dfrbp2h_1 lib` compares it with a fresh run).

## Size

| cell | sites | width x height (um) |
|---|---|---|
| al_dfrbp2h_1 | 11 | 5.06 x 5.44 |
| sky130_fd_sc_hd__dfrbp_1 (kit LEF) | 23 | 10.58 x 2.72 |
| sky130_fd_sc_hd__dfrtp_1 (kit LEF) | 20 | 9.20 x 2.72 |

Ours: the layout's boundary (`build/al_dfrbp2h_1/al_dfrbp2h_1.gds`, drawn by `make CELL=al_dfrbp2h_1 gds`); the kit's: its LEF (`sky130_fd_sc_hd.lef`).

## Transistors (schematic)

| device | count |
|---|---|
| sky130_fd_pr__nfet_01v8 | 10 |
| sky130_fd_pr__pfet_01v8_hvt | 15 |
| sky130_fd_pr__special_nfet_01v8 | 5 |
| total | 30 |

Counted in the hand schematic `cells/al_dfrbp2h_1/al_dfrbp2h_1.spice` by `make CELL=al_dfrbp2h_1 datasheet`.

## Timing, energy and leakage, tt, 1.80 V, 25 C

Delays and energies at the tables' middle point (the kit's grid: slew index 3, load index 3);
constraints at the constraint grid's [0][0] (0.01 ns slews) and [1][1] (0.5 ns); pulse widths
at [0] and [1] (a pulse is never narrower than its full-swing ramp, slew / 0.6).

Ours from the committed Liberty `views/al_dfrbp2h_1/al_dfrbp2h_1__tt_025C_1v80.lib` (written by `make CELL=al_dfrbp2h_1 views`; `make CELL=al_dfrbp2h_1 lib` compares it with a fresh run); the kit's from its Liberty `sky130_fd_sc_hd__tt_025C_1v80.lib`.

| figure | unit | al_dfrbp2h_1 | sky130_fd_sc_hd__dfrbp_1 | ours/kit |
|---|---|---|---|---|
| CLK->Q cell_rise | ns | 0.4478 | 0.4211 | 1.06 |
| CLK->Q cell_fall | ns | 0.4874 | 0.4719 | 1.03 |
| CLK->Q rise_transition | ns | 0.1665 | 0.1079 | 1.54 |
| CLK->Q fall_transition | ns | 0.0869 | 0.0859 | 1.01 |
| RESET_B->Q cell_fall (clear) | ns | 0.3106 | 0.3234 | 0.96 |
| CLK->Q_N cell_rise | ns | 0.5968 | 0.5300 | 1.13 |
| CLK->Q_N cell_fall | ns | 0.4507 | 0.4482 | 1.01 |
| CLK->Q_N rise_transition | ns | 0.1890 | 0.0930 | 2.03 |
| CLK->Q_N fall_transition | ns | 0.0772 | 0.0551 | 1.40 |
| RESET_B->Q_N cell_rise (preset) | ns | 0.4189 | 0.3785 | 1.11 |
| setup D rise [0][0] | ns | 0.0985 | 0.0582 | 1.69 |
| setup D rise [1][1] | ns | 0.1031 | 0.0874 | 1.18 |
| setup D fall [0][0] | ns | 0.1889 | 0.1058 | 1.79 |
| setup D fall [1][1] | ns | 0.2342 | 0.2022 | 1.16 |
| hold D rise [0][0] | ns | -0.0404 | -0.0334 | 1.21 |
| hold D rise [1][1] | ns | -0.0720 | -0.0627 | 1.15 |
| hold D fall [0][0] | ns | -0.0683 | -0.0383 | 1.79 |
| hold D fall [1][1] | ns | -0.1304 | -0.1250 | 1.04 |
| recovery RESET_B [0][0] | ns | -0.2193 | -0.2251 | 0.97 |
| recovery RESET_B [1][1] | ns | -0.2660 | -0.2470 | 1.08 |
| removal RESET_B [0][0] | ns | 0.2907 | 0.3011 | 0.97 |
| removal RESET_B [1][1] | ns | 0.5449 | 0.5684 | 0.96 |
| min pulse width CLK high [0] | ns | 0.1627 | 0.1654 | 0.98 |
| min pulse width CLK high [1] | ns | 0.8333 | 0.8333 | 1.00 |
| min pulse width CLK low [0] | ns | 0.3328 | 0.2093 | 1.59 |
| min pulse width CLK low [1] | ns | 0.8333 | 0.8333 | 1.00 |
| min pulse width RESET_B low [0] | ns | 0.3019 | 0.2324 | 1.30 |
| min pulse width RESET_B low [1] | ns | 0.8333 | 0.8333 | 1.00 |
| CLK capacitance | pF | 0.0019 | 0.0018 | 1.04 |
| D capacitance | pF | 0.0016 | 0.0020 | 0.80 |
| RESET_B capacitance | pF | 0.0030 | 0.0036 | 0.84 |
| CLK pin rise_power (output still) | pJ | 0.0154 | 0.0160 | - |
| CLK pin fall_power (output still) | pJ | 0.0205 | 0.0245 | - |
| CLK->Q rise_power | pJ | 0.0419 | 0.0146 | - |
| CLK->Q fall_power | pJ | 0.0102 | 0.0157 | - |
| Q max_capacitance | pF | 0.1191 | 0.1657 | 0.72 |
| Q_N max_capacitance | pF | 0.0808 | 0.1712 | 0.47 |
| cell_leakage_power | nW | 0.0154 | 0.0124 | 1.25 |

## Timing, energy and leakage, ss, 1.60 V, 100 C

Delays and energies at the tables' middle point (the kit's grid: slew index 3, load index 3);
constraints at the constraint grid's [0][0] (0.01 ns slews) and [1][1] (2.5 ns); pulse widths
at [0] and [1] (a pulse is never narrower than its full-swing ramp, slew / 0.6).

Ours from the committed Liberty `views/al_dfrbp2h_1/al_dfrbp2h_1__ss_100C_1v60.lib` (written by `make CELL=al_dfrbp2h_1 views`; `make CELL=al_dfrbp2h_1 lib` compares it with a fresh run); the kit's from its Liberty `sky130_fd_sc_hd__ss_100C_1v60.lib`.

| figure | unit | al_dfrbp2h_1 | sky130_fd_sc_hd__dfrbp_1 | ours/kit |
|---|---|---|---|---|
| CLK->Q cell_rise | ns | 0.7801 | 0.8969 | 0.87 |
| CLK->Q cell_fall | ns | 0.8361 | 1.0402 | 0.80 |
| CLK->Q rise_transition | ns | 0.2917 | 0.2357 | 1.24 |
| CLK->Q fall_transition | ns | 0.1584 | 0.2046 | 0.77 |
| RESET_B->Q cell_fall (clear) | ns | 0.5451 | 0.7268 | 0.75 |
| CLK->Q_N cell_rise | ns | 1.0424 | 1.1243 | 0.93 |
| CLK->Q_N cell_fall | ns | 0.7956 | 0.9643 | 0.83 |
| CLK->Q_N rise_transition | ns | 0.3733 | 0.2062 | 1.81 |
| CLK->Q_N fall_transition | ns | 0.1734 | 0.1392 | 1.25 |
| RESET_B->Q_N cell_rise (preset) | ns | 0.7484 | 0.8014 | 0.93 |
| setup D rise [0][0] | ns | 0.1524 | 0.1283 | 1.19 |
| setup D rise [1][1] | ns | 0.2880 | 0.2565 | 1.12 |
| setup D fall [0][0] | ns | 0.3315 | 0.2620 | 1.27 |
| setup D fall [1][1] | ns | 0.6769 | 0.5953 | 1.14 |
| hold D rise [0][0] | ns | -0.0719 | -0.0749 | 0.96 |
| hold D rise [1][1] | ns | -0.2285 | -0.2086 | 1.10 |
| hold D fall [0][0] | ns | -0.0984 | -0.0896 | 1.10 |
| hold D fall [1][1] | ns | -0.4630 | -0.4155 | 1.11 |
| recovery RESET_B [0][0] | ns | -0.3629 | -0.4704 | 0.77 |
| recovery RESET_B [1][1] | ns | -0.4615 | -0.4704 | 0.98 |
| removal RESET_B [0][0] | ns | 0.4759 | 0.6209 | 0.77 |
| removal RESET_B [1][1] | ns | 1.7486 | 2.1077 | 0.83 |
| min pulse width CLK high [0] | ns | 0.2778 | 0.3472 | 0.80 |
| min pulse width CLK high [1] | ns | 4.1667 | 4.1667 | 1.00 |
| min pulse width CLK low [0] | ns | 0.5564 | 0.4593 | 1.21 |
| min pulse width CLK low [1] | ns | 4.1667 | 4.1667 | 1.00 |
| min pulse width RESET_B low [0] | ns | 0.4681 | 0.4807 | 0.97 |
| min pulse width RESET_B low [1] | ns | 4.1667 | 4.1667 | 1.00 |
| CLK capacitance | pF | 0.0018 | 0.0017 | 1.06 |
| D capacitance | pF | 0.0015 | 0.0019 | 0.82 |
| RESET_B capacitance | pF | 0.0029 | 0.0033 | 0.87 |
| CLK pin rise_power (output still) | pJ | 0.0123 | 0.0126 | - |
| CLK pin fall_power (output still) | pJ | 0.0161 | 0.0182 | - |
| CLK->Q rise_power | pJ | 0.0388 | 0.0121 | - |
| CLK->Q fall_power | pJ | 0.0028 | 0.0128 | - |
| Q max_capacitance | pF | 0.0881 | 0.1044 | 0.84 |
| Q_N max_capacitance | pF | 0.0576 | 0.1080 | 0.53 |
| cell_leakage_power | nW | 0.0299 | 21.5214 | 0.00 |

The kit's ss_100C_1v60 cell_leakage_power of sky130_fd_sc_hd__dfrbp_1 (21.5214 nW) is not what the kit's own netlist and models give at this corner: our leakage deck gives 0.0140 nW on its schematic netlist and 0.0334 nW on its layout extracted (`python3 -m alder calibrate --leakage ss_100C_1v60`, views/calibration/kit_leakage__ss_100C_1v60.md); ours sits beside those, not beside the kit Liberty's.

## Single-event upset, tt, 1.80 V, 25 C

Critical charge of the weakest storage net and the weakest clock net, double-exponential strike 5/100 ps
(every net, both clock phases and stored values: `al_dfrbp2h_1.strike.md`, `make CELL=al_dfrbp2h_1 strike`);
phase H: clock held after its edge, L: clock back; in/out: the strike's current into or out of the net.

| netlist | worst storage net | Qcrit (fC) | worst clock net | Qcrit (fC) |
|---|---|---|---|---|
| al_dfrbp2h_1 | n6 (H, stores 0, out) | 10.55 | ckb (L, stores 1, out) | 24.52 |
| sky130_fd_sc_hd__dfrtp_1 (kit netlist) | a_1217_47 (L, stores 1, out) | 7.46 | a_27_47 (L, stores 1, out) | 17.43 |
| sky130_fd_sc_hd__dfrtp_1 (our R+C extraction) | a_1217_47 (L, stores 1, out) | 10.50 | a_27_47 (L, stores 1, out) | 26.14 |

Views: `views/al_dfrbp2h_1/` (LEF, Liberty tt and ss, Verilog with specify). Generated by `make CELL=al_dfrbp2h_1 datasheet` (into `build/al_dfrbp2h_1/al_dfrbp2h_1.md`; `make CELL=al_dfrbp2h_1 views` writes it here); do not edit.
