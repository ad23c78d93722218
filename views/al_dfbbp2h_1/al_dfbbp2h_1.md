# al_dfbbp2h_1

*No layout yet: size as declared in the layout script; figures from a development netlist.*

## Function

Flip-flop: `IQ <= D` on `CLK` (rising edge); `!RESET_B` forces IQ = 0; `!SET_B` forces IQ = 1; both active: IQ = 1, IQ_N = 0 (clear_preset_var1 H, var2 L); `Q = IQ`, `Q_N = IQ_N`.

## Pins

| pin | direction | capacitance tt (pF) |
|---|---|---|
| CLK | input | 0.0013309389 |
| D | input | 0.0010464389 |
| SET_B | input | 0.0038269528 |
| RESET_B | input | 0.0021956389 |
| Q | output | |
| Q_N | output | |
| VPWR, VGND | power, ground (met1 rails) | |
| VPB, VNB | nwell, substrate | |

## Size

| cell | sites | width x height (um) |
|---|---|---|
| al_dfbbp2h_1 | 12 | 5.52 x 5.44 |
| sky130_fd_sc_hd__dfbbp_1 (kit LEF) | 26 | 11.96 x 2.72 |

## Transistors (schematic)

| device | count |
|---|---|
| sky130_fd_pr__nfet_01v8 | 12 |
| sky130_fd_pr__pfet_01v8_hvt | 18 |
| sky130_fd_pr__special_nfet_01v8 | 6 |
| total | 36 |

## Timing, energy and leakage, tt, 1.80 V, 25 C

Delays and energies at the tables' middle point (the kit's grid: slew index 3, load index 3);
constraints at the constraint grid's [0][0] (0.01 ns slews) and [1][1] (0.5 ns); pulse widths
at [0] and [1] (a pulse is never narrower than its full-swing ramp, slew / 0.6).

| figure | unit | al_dfbbp2h_1 | sky130_fd_sc_hd__dfbbp_1 | ours/kit |
|---|---|---|---|---|
| CLK->Q cell_rise | ns | 0.2782 | 0.5633 | 0.49 |
| CLK->Q cell_fall | ns | 0.3007 | 0.4850 | 0.62 |
| CLK->Q rise_transition | ns | 0.1220 | 0.0945 | 1.29 |
| CLK->Q fall_transition | ns | 0.0729 | 0.0546 | 1.34 |
| RESET_B->Q cell_fall (clear) | ns | 0.2354 | 0.3859 | 0.61 |
| SET_B->Q cell_rise (preset) | ns | 0.2778 | 0.4369 | 0.64 |
| CLK->Q_N cell_rise | ns | 0.3741 | 0.4592 | 0.81 |
| CLK->Q_N cell_fall | ns | 0.2682 | 0.4994 | 0.54 |
| CLK->Q_N rise_transition | ns | 0.1510 | 0.1093 | 1.38 |
| CLK->Q_N fall_transition | ns | 0.0635 | 0.0840 | 0.76 |
| RESET_B->Q_N cell_rise (preset) | ns | 0.3058 | 0.3622 | 0.84 |
| SET_B->Q_N cell_fall (clear) | ns | 0.2073 | 0.3759 | 0.55 |
| setup D rise [0][0] | ns | 0.0462 | 0.0716 | 0.65 |
| setup D rise [1][1] | ns | 0.0842 | 0.1058 | 0.80 |
| setup D fall [0][0] | ns | 0.1453 | 0.1705 | 0.85 |
| setup D fall [1][1] | ns | 0.2341 | 0.2498 | 0.94 |
| hold D rise [0][0] | ns | -0.0246 | -0.0468 | 0.53 |
| hold D rise [1][1] | ns | -0.0685 | -0.0859 | 0.80 |
| hold D fall [0][0] | ns | -0.0657 | -0.0859 | 0.76 |
| hold D fall [1][1] | ns | -0.1636 | -0.1848 | 0.89 |
| recovery RESET_B [0][0] | ns | -0.1034 | 0.0643 | - |
| recovery RESET_B [1][1] | ns | -0.0916 | 0.0679 | - |
| removal RESET_B [0][0] | ns | 0.1781 | -0.0383 | - |
| removal RESET_B [1][1] | ns | 0.4127 | -0.0419 | - |
| recovery SET_B [0][0] | ns | -0.0369 | -0.0395 | 0.93 |
| recovery SET_B [1][1] | ns | -0.0575 | -0.0737 | 0.78 |
| removal SET_B [0][0] | ns | 0.0522 | 0.1167 | 0.45 |
| removal SET_B [1][1] | ns | 0.0946 | 0.1656 | 0.57 |
| non-seq setup RESET_B vs SET_B [0][0] | ns | 0.0104 | -0.1042 | - |
| non-seq setup RESET_B vs SET_B [1][1] | ns | 0.0496 | -0.1677 | - |
| non-seq hold RESET_B vs SET_B [0][0] | ns | 0.0124 | 0.1375 | 0.09 |
| non-seq hold RESET_B vs SET_B [1][1] | ns | 0.0232 | 0.2144 | 0.11 |
| non-seq setup SET_B vs RESET_B [0][0] | ns | 0.0124 | 0.1375 | 0.09 |
| non-seq setup SET_B vs RESET_B [1][1] | ns | 0.0232 | 0.2144 | 0.11 |
| non-seq hold SET_B vs RESET_B [0][0] | ns | 0.0104 | -0.1042 | - |
| non-seq hold SET_B vs RESET_B [1][1] | ns | 0.0496 | -0.1677 | - |
| min pulse width CLK high [0] | ns | 0.0821 | 0.2093 | 0.39 |
| min pulse width CLK high [1] | ns | 0.8333 | 0.8333 | 1.00 |
| min pulse width CLK low [0] | ns | 0.2056 | 0.2697 | 0.76 |
| min pulse width CLK low [1] | ns | 0.8333 | 0.8333 | 1.00 |
| min pulse width RESET_B low [0] | ns | 0.1915 | 0.2181 | 0.88 |
| min pulse width RESET_B low [1] | ns | 0.8333 | 0.8333 | 1.00 |
| min pulse width SET_B low [0] | ns | 0.1656 | 0.2522 | 0.66 |
| min pulse width SET_B low [1] | ns | 0.8333 | 0.8333 | 1.00 |
| CLK capacitance | pF | 0.0013 | 0.0018 | 0.74 |
| D capacitance | pF | 0.0010 | 0.0016 | 0.66 |
| RESET_B capacitance | pF | 0.0022 | 0.0016 | 1.37 |
| SET_B capacitance | pF | 0.0038 | 0.0034 | 1.11 |
| CLK pin rise_power (output still) | pJ | 0.0064 | 0.0275 | - |
| CLK pin fall_power (output still) | pJ | 0.0107 | 0.0226 | - |
| CLK->Q rise_power | pJ | 0.0303 | 0.0123 | - |
| CLK->Q fall_power | pJ | 0.0013 | 0.0113 | - |
| Q max_capacitance | pF | 0.1406 | 0.1685 | 0.83 |
| Q_N max_capacitance | pF | 0.0912 | 0.1538 | 0.59 |
| cell_leakage_power | nW | 0.0173 | 0.0136 | 1.28 |

## Timing, energy and leakage, ss, 1.60 V, 100 C

Delays and energies at the tables' middle point (the kit's grid: slew index 3, load index 3);
constraints at the constraint grid's [0][0] (0.01 ns slews) and [1][1] (2.5 ns); pulse widths
at [0] and [1] (a pulse is never narrower than its full-swing ramp, slew / 0.6).

| figure | unit | al_dfbbp2h_1 | sky130_fd_sc_hd__dfbbp_1 | ours/kit |
|---|---|---|---|---|
| CLK->Q cell_rise | ns | 0.5045 | 1.1265 | 0.45 |
| CLK->Q cell_fall | ns | 0.5466 | 1.0303 | 0.53 |
| CLK->Q rise_transition | ns | 0.2274 | 0.2080 | 1.09 |
| CLK->Q fall_transition | ns | 0.1513 | 0.1379 | 1.10 |
| RESET_B->Q cell_fall (clear) | ns | 0.4315 | 0.7881 | 0.55 |
| SET_B->Q cell_rise (preset) | ns | 0.5125 | 0.9274 | 0.55 |
| CLK->Q_N cell_rise | ns | 0.6888 | 0.9648 | 0.71 |
| CLK->Q_N cell_fall | ns | 0.4993 | 1.0254 | 0.49 |
| CLK->Q_N rise_transition | ns | 0.3145 | 0.2362 | 1.33 |
| CLK->Q_N fall_transition | ns | 0.1535 | 0.1866 | 0.82 |
| RESET_B->Q_N cell_rise (preset) | ns | 0.5692 | 0.7251 | 0.79 |
| SET_B->Q_N cell_fall (clear) | ns | 0.4039 | 0.8517 | 0.47 |
| setup D rise [0][0] | ns | 0.0827 | 0.1485 | 0.56 |
| setup D rise [1][1] | ns | 0.2646 | 0.3389 | 0.78 |
| setup D fall [0][0] | ns | 0.2489 | 0.3993 | 0.62 |
| setup D fall [1][1] | ns | 0.7107 | 0.6667 | 1.07 |
| hold D rise [0][0] | ns | -0.0429 | -0.1060 | 0.40 |
| hold D rise [1][1] | ns | -0.2345 | -0.2928 | 0.80 |
| hold D fall [0][0] | ns | -0.0927 | -0.2049 | 0.45 |
| hold D fall [1][1] | ns | -0.5726 | -0.5601 | 1.02 |
| recovery RESET_B [0][0] | ns | -0.1723 | 0.1082 | - |
| recovery RESET_B [1][1] | ns | -0.0540 | 0.1137 | - |
| removal RESET_B [0][0] | ns | 0.2904 | -0.0493 | - |
| removal RESET_B [1][1] | ns | 1.3797 | -0.0438 | - |
| recovery SET_B [0][0] | ns | -0.0576 | -0.0786 | 0.73 |
| recovery SET_B [1][1] | ns | -0.1177 | -0.1976 | 0.60 |
| removal SET_B [0][0] | ns | 0.0990 | 0.2364 | 0.42 |
| removal SET_B [1][1] | ns | 0.3567 | 0.4799 | 0.74 |
| non-seq setup RESET_B vs SET_B [0][0] | ns | 0.0157 | -0.2342 | - |
| non-seq setup RESET_B vs SET_B [1][1] | ns | 0.1903 | -0.5345 | - |
| non-seq hold RESET_B vs SET_B [0][0] | ns | 0.0440 | 0.3133 | 0.14 |
| non-seq hold RESET_B vs SET_B [1][1] | ns | 0.3992 | 0.6886 | 0.58 |
| non-seq setup SET_B vs RESET_B [0][0] | ns | 0.0440 | 0.3133 | 0.14 |
| non-seq setup SET_B vs RESET_B [1][1] | ns | 0.3992 | 0.6886 | 0.58 |
| non-seq hold SET_B vs RESET_B [0][0] | ns | 0.0157 | -0.2342 | - |
| non-seq hold SET_B vs RESET_B [1][1] | ns | 0.1903 | -0.5345 | - |
| min pulse width CLK high [0] | ns | 0.1387 | 0.4346 | 0.32 |
| min pulse width CLK high [1] | ns | 4.1667 | 4.1667 | 1.00 |
| min pulse width CLK low [0] | ns | 0.3404 | 0.3423 | 0.99 |
| min pulse width CLK low [1] | ns | 4.1667 | 4.1667 | 1.00 |
| min pulse width RESET_B low [0] | ns | 0.2935 | 0.4379 | 0.67 |
| min pulse width RESET_B low [1] | ns | 4.1667 | 4.1667 | 1.00 |
| min pulse width SET_B low [0] | ns | 0.2642 | 0.5301 | 0.50 |
| min pulse width SET_B low [1] | ns | 4.1667 | 4.1667 | 1.00 |
| CLK capacitance | pF | 0.0013 | 0.0017 | 0.77 |
| D capacitance | pF | 0.0010 | 0.0015 | 0.68 |
| RESET_B capacitance | pF | 0.0021 | 0.0015 | 1.36 |
| SET_B capacitance | pF | 0.0037 | 0.0032 | 1.15 |
| CLK pin rise_power (output still) | pJ | 0.0049 | 0.0183 | - |
| CLK pin fall_power (output still) | pJ | 0.0083 | 0.0166 | - |
| CLK->Q rise_power | pJ | 0.0293 | 0.0119 | - |
| CLK->Q fall_power | pJ | -0.0045 | 0.0112 | - |
| Q max_capacitance | pF | 0.1022 | 0.1071 | 0.95 |
| Q_N max_capacitance | pF | 0.0635 | 0.0989 | 0.64 |
| cell_leakage_power | nW | 0.0116 | 21.8809 | 0.00 |

Views: `views/al_dfbbp2h_1/` (LEF, Liberty tt and ss, Verilog with specify). Generated by `make CELL=al_dfbbp2h_1 datasheet`; do not edit.
