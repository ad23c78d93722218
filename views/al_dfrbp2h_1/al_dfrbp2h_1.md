# al_dfrbp2h_1

*No layout yet: size as declared in the layout script; figures from a development netlist.*

## Function

Flip-flop: `IQ <= D` on `CLK` (rising edge); `!RESET_B` forces IQ = 0; `Q = IQ`, `Q_N = IQ_N`.

## Pins

| pin | direction | capacitance tt (pF) |
|---|---|---|
| CLK | input | 0.0013307861 |
| D | input | 0.0010465611 |
| RESET_B | input | 0.0021299806 |
| Q | output | |
| Q_N | output | |
| VPWR, VGND | power, ground (met1 rails) | |
| VPB, VNB | nwell, substrate | |

## Size

| cell | sites | width x height (um) |
|---|---|---|
| al_dfrbp2h_1 | 11 | 5.06 x 5.44 |
| sky130_fd_sc_hd__dfrbp_1 (kit LEF) | 23 | 10.58 x 2.72 |
| sky130_fd_sc_hd__dfrtp_1 (kit LEF) | 20 | 9.20 x 2.72 |

## Transistors (schematic)

| device | count |
|---|---|
| sky130_fd_pr__nfet_01v8 | 10 |
| sky130_fd_pr__pfet_01v8_hvt | 15 |
| sky130_fd_pr__special_nfet_01v8 | 5 |
| total | 30 |

## Timing, energy and leakage, tt, 1.80 V, 25 C

Delays and energies at the tables' middle point (the kit's grid: slew index 3, load index 3);
constraints at the constraint grid's [0][0] (0.01 ns slews) and [1][1] (0.5 ns); pulse widths
at [0] and [1] (a pulse is never narrower than its full-swing ramp, slew / 0.6).

| figure | unit | al_dfrbp2h_1 | sky130_fd_sc_hd__dfrbp_1 | ours/kit |
|---|---|---|---|---|
| CLK->Q cell_rise | ns | 0.2704 | 0.4211 | 0.64 |
| CLK->Q cell_fall | ns | 0.2797 | 0.4719 | 0.59 |
| CLK->Q rise_transition | ns | 0.1192 | 0.1079 | 1.10 |
| CLK->Q fall_transition | ns | 0.0607 | 0.0859 | 0.71 |
| RESET_B->Q cell_fall (clear) | ns | 0.2249 | 0.3234 | 0.70 |
| CLK->Q_N cell_rise | ns | 0.3615 | 0.5300 | 0.68 |
| CLK->Q_N cell_fall | ns | 0.2635 | 0.4482 | 0.59 |
| CLK->Q_N rise_transition | ns | 0.1582 | 0.0930 | 1.70 |
| CLK->Q_N fall_transition | ns | 0.0665 | 0.0551 | 1.21 |
| RESET_B->Q_N cell_rise (preset) | ns | 0.3026 | 0.3785 | 0.80 |
| setup D rise [0][0] | ns | 0.0457 | 0.0582 | 0.79 |
| setup D rise [1][1] | ns | 0.0836 | 0.0874 | 0.96 |
| setup D fall [0][0] | ns | 0.1395 | 0.1058 | 1.32 |
| setup D fall [1][1] | ns | 0.2287 | 0.2022 | 1.13 |
| hold D rise [0][0] | ns | -0.0194 | -0.0334 | 0.58 |
| hold D rise [1][1] | ns | -0.0691 | -0.0627 | 1.10 |
| hold D fall [0][0] | ns | -0.0631 | -0.0383 | 1.65 |
| hold D fall [1][1] | ns | -0.1608 | -0.1250 | 1.29 |
| recovery RESET_B [0][0] | ns | -0.1017 | -0.2251 | 0.45 |
| recovery RESET_B [1][1] | ns | -0.0938 | -0.2470 | 0.38 |
| removal RESET_B [0][0] | ns | 0.1721 | 0.3011 | 0.57 |
| removal RESET_B [1][1] | ns | 0.4094 | 0.5684 | 0.72 |
| min pulse width CLK high [0] | ns | 0.0797 | 0.1654 | 0.48 |
| min pulse width CLK high [1] | ns | 0.8333 | 0.8333 | 1.00 |
| min pulse width CLK low [0] | ns | 0.1959 | 0.2093 | 0.94 |
| min pulse width CLK low [1] | ns | 0.8333 | 0.8333 | 1.00 |
| min pulse width RESET_B low [0] | ns | 0.1837 | 0.2324 | 0.79 |
| min pulse width RESET_B low [1] | ns | 0.8333 | 0.8333 | 1.00 |
| CLK capacitance | pF | 0.0013 | 0.0018 | 0.74 |
| D capacitance | pF | 0.0010 | 0.0020 | 0.53 |
| RESET_B capacitance | pF | 0.0021 | 0.0036 | 0.60 |
| CLK pin rise_power (output still) | pJ | 0.0062 | 0.0160 | - |
| CLK pin fall_power (output still) | pJ | 0.0107 | 0.0245 | - |
| CLK->Q rise_power | pJ | 0.0294 | 0.0146 | - |
| CLK->Q fall_power | pJ | 0.0005 | 0.0157 | - |
| Q max_capacitance | pF | 0.1409 | 0.1657 | 0.85 |
| Q_N max_capacitance | pF | 0.0913 | 0.1712 | 0.53 |
| cell_leakage_power | nW | 0.0157 | 0.0124 | 1.27 |

## Timing, energy and leakage, ss, 1.60 V, 100 C

Delays and energies at the tables' middle point (the kit's grid: slew index 3, load index 3);
constraints at the constraint grid's [0][0] (0.01 ns slews) and [1][1] (2.5 ns); pulse widths
at [0] and [1] (a pulse is never narrower than its full-swing ramp, slew / 0.6).

| figure | unit | al_dfrbp2h_1 | sky130_fd_sc_hd__dfrbp_1 | ours/kit |
|---|---|---|---|---|
| CLK->Q cell_rise | ns | 0.4922 | 0.8969 | 0.55 |
| CLK->Q cell_fall | ns | 0.5005 | 1.0402 | 0.48 |
| CLK->Q rise_transition | ns | 0.2229 | 0.2357 | 0.95 |
| CLK->Q fall_transition | ns | 0.1181 | 0.2046 | 0.58 |
| RESET_B->Q cell_fall (clear) | ns | 0.4055 | 0.7268 | 0.56 |
| CLK->Q_N cell_rise | ns | 0.6639 | 1.1243 | 0.59 |
| CLK->Q_N cell_fall | ns | 0.4923 | 0.9643 | 0.51 |
| CLK->Q_N rise_transition | ns | 0.3257 | 0.2062 | 1.58 |
| CLK->Q_N fall_transition | ns | 0.1593 | 0.1392 | 1.14 |
| RESET_B->Q_N cell_rise (preset) | ns | 0.5614 | 0.8014 | 0.70 |
| setup D rise [0][0] | ns | 0.0822 | 0.1283 | 0.64 |
| setup D rise [1][1] | ns | 0.2646 | 0.2565 | 1.03 |
| setup D fall [0][0] | ns | 0.2389 | 0.2620 | 0.91 |
| setup D fall [1][1] | ns | 0.7036 | 0.5953 | 1.18 |
| hold D rise [0][0] | ns | 0.0064 | -0.0749 | - |
| hold D rise [1][1] | ns | -0.2345 | -0.2086 | 1.12 |
| hold D fall [0][0] | ns | -0.0877 | -0.0896 | 0.98 |
| hold D fall [1][1] | ns | -0.5673 | -0.4155 | 1.37 |
| recovery RESET_B [0][0] | ns | -0.1703 | -0.4704 | 0.36 |
| recovery RESET_B [1][1] | ns | -0.0752 | -0.4704 | 0.16 |
| removal RESET_B [0][0] | ns | 0.2817 | 0.6209 | 0.45 |
| removal RESET_B [1][1] | ns | 1.3762 | 2.1077 | 0.65 |
| min pulse width CLK high [0] | ns | 0.1353 | 0.3472 | 0.39 |
| min pulse width CLK high [1] | ns | 4.1667 | 4.1667 | 1.00 |
| min pulse width CLK low [0] | ns | 0.3238 | 0.4593 | 0.70 |
| min pulse width CLK low [1] | ns | 4.1667 | 4.1667 | 1.00 |
| min pulse width RESET_B low [0] | ns | 0.2833 | 0.4807 | 0.59 |
| min pulse width RESET_B low [1] | ns | 4.1667 | 4.1667 | 1.00 |
| CLK capacitance | pF | 0.0013 | 0.0017 | 0.75 |
| D capacitance | pF | 0.0010 | 0.0019 | 0.53 |
| RESET_B capacitance | pF | 0.0020 | 0.0033 | 0.61 |
| CLK pin rise_power (output still) | pJ | 0.0048 | 0.0126 | - |
| CLK pin fall_power (output still) | pJ | 0.0083 | 0.0182 | - |
| CLK->Q rise_power | pJ | 0.0285 | 0.0121 | - |
| CLK->Q fall_power | pJ | -0.0052 | 0.0128 | - |
| Q max_capacitance | pF | 0.1026 | 0.1044 | 0.98 |
| Q_N max_capacitance | pF | 0.0636 | 0.1080 | 0.59 |
| cell_leakage_power | nW | 0.0110 | 21.5214 | 0.00 |

Views: `views/al_dfrbp2h_1/` (LEF, Liberty tt and ss, Verilog with specify). Generated by `make CELL=al_dfrbp2h_1 datasheet`; do not edit.
