# GAPS: figures not yet met

One row per figure an issue asks for that is not yet met, with its measured
value and the command that measured it. No release is cut while a row remains.

| figure | target | measured | how measured |
|---|---|---|---|
| al_dfrbp2h_1 setup + hold window (D vs CLK, tt) | no wider than the kit dfrbp_1's + 10% at every grid point, rise and fall | 17 of 18 points over: [0][0] rise 0.0566 ns (limit 0.0272), fall 0.1209 ns (limit 0.0742); [1][1] rise 0.0310 (0.0272), fall 0.1047 (0.0850); only rise [1][0] meets it (0.0209 vs 0.0219). Cause: wiring and junction capacitance on ck, m and mb loading the weak D->m stage (0.42 um stacks); no layout change within 11 sites closes it (all wiring R and C removed still gives 0.1004 / 0.0309 at [0][0]). Sizing P3/P4 1.0, N3/N4 0.84, clock inverter 2 0.64/1.0 meets all 18 points in simulation but needs a re-floorplan | views/al_dfrbp2h_1/al_dfrbp2h_1__tt_025C_1v80.lib (`make CELL=al_dfrbp2h_1 views`) against the kit's tt Liberty; tests/test_flop_figures.py |
| al_dfbbp2h_1 width | <= 12 double-height sites (kit dfbbp_1: 26 single-height = 13) | 13 double-height sites (5.98 x 5.44 um), as the kit dfbbp_1. The two clock columns are one poly line through both halves, so both halves share their x: at every pitch's rule minimum the lower half needs 2.735 um left of it (clock inverters, break, RESET_B, mb) and the upper half 2.735 um right of it (transmission gate, feedback, output NAND), 5.47 of the 5.52 um of 12 sites before the 0.35 um of pad offsets in the clock/feedback corner; a second floorplan study found every gate order 0.24 to 0.405 um short at minimum pitches (each strip already has the one diffusion break its Euler path needs), and unshared clock columns need two more poly jogs across the middle rail where only 0.47 um of the 0.66 um they take is free | views/al_dfbbp2h_1/al_dfbbp2h_1.lef (`make CELL=al_dfbbp2h_1 lef`); tests/test_flop_figures.py, `make grade LAB=L5 SRC=cells/al_dfbbp2h_1/al_dfbbp2h_1.py` |
| al_dfbbp2h_1 Liberty against the independent cross-check (tt, ss) | every figure within the cross-check's tolerance (alder/xcheck TOL) | 637 of 646 figures pass; 9 do not, each named here as the tests read it: `ss_100C_1v60 setup_rising: D setup_rising fall_constraint (CLK) grid[0][0]: related slew 0.01 ns, constrained slew 0.01 ns`; `tt_025C_1v80 setup_rising: D setup_rising fall_constraint (CLK) grid[0][0]: related slew 0.01 ns, constrained slew 0.01 ns`; `tt_025C_1v80 setup_rising: D setup_rising fall_constraint (CLK) grid[1][0]: related slew 0.5 ns, constrained slew 0.01 ns`; `tt_025C_1v80 setup_rising: datasheet setup D fall`; `ss_100C_1v60 setup_rising: datasheet setup D fall`; `tt_025C_1v80 rise_transition: SET_B->Q preset (negative_unate) grid[5][1] slew 0.6507 ns load 0.001319 pF`; `tt_025C_1v80 rise_transition: SET_B->Q preset (negative_unate) off[2.5][4.5] slew 0.08067 ns load 0.03932 pF`; `ss_100C_1v60 rise_transition: SET_B->Q preset (negative_unate) off[2.5][4.5] slew 0.1332 ns load 0.06929 pF`; `ss_100C_1v60 fall_transition: SET_B->Q_N clear (positive_unate) grid[5][1] slew 1.775 ns load 0.00148 pF`. Measured (lib / sim): D setup fall [0][0] tt 211.4 / 222.5 ps (+5.3%), ss 368.0 / 383.8 ps (+4.3%), [1][0] tt 77.0 / 88.0 ps (+14%): the Liberty is optimistic by 11-16 ps on the extracted netlist (the development netlist's views passed); SET_B->Q rise and SET_B->Q_N fall transitions at slow ramps 2.6-3.1% high on the grid, 7.5-9.2% off it: the characteriser's largest step (80 ps at slow ramps, alder.char.deck.tmax) is suspected too coarse for these fast single-gate edges. Cause not yet found for the setup rows | `make CELL=al_dfbbp2h_1 xcheck` (build/al_dfbbp2h_1/xcheck/report.txt); tests/test_xcheck_seq.py::test_flop_passes, tests/test_xcheck_quoted.py::test_committed_views_quoted_rows |
