# GAPS: figures not yet met

One row per figure an issue asks for that is not yet met, with its measured
value and the command that measured it. No release is cut while a row remains.

| figure | target | measured | how measured |
|---|---|---|---|
| al_dfrbp2h_1 setup + hold window (D vs CLK, tt) | no wider than the kit dfrbp_1's + 10% at every grid point, rise and fall | 17 of 18 points over: [0][0] rise 0.0566 ns (limit 0.0272), fall 0.1209 ns (limit 0.0742); [1][1] rise 0.0310 (0.0272), fall 0.1047 (0.0850); only rise [1][0] meets it (0.0209 vs 0.0219). Cause: wiring and junction capacitance on ck, m and mb loading the weak D->m stage (0.42 um stacks); no layout change within 11 sites closes it (all wiring R and C removed still gives 0.1004 / 0.0309 at [0][0]). Sizing P3/P4 1.0, N3/N4 0.84, clock inverter 2 0.64/1.0 meets all 18 points in simulation but needs a re-floorplan | views/al_dfrbp2h_1/al_dfrbp2h_1__tt_025C_1v80.lib (`make CELL=al_dfrbp2h_1 views`) against the kit's tt Liberty; tests/test_flop_figures.py |
| al_dfbbp2h_1 characterisation cost (tt + ss) | near al_dfrbp2h_1's | 2046 s CPU, 1048 s wall on 2 processes (development netlist), against 1077 s CPU, 551 s wall for al_dfrbp2h_1 on its development netlist the same hour (1.9x). Cause: 1.6x the measurements the kit's dfbbp_1 asks for (126 constraint searches per corner against 78: recovery/removal and pulses of a second control, 18 non-seq searches; 36 delay-sequence windows against 25; 14 quiet-pin DUTs against 10), each about 1.2x the transient cost (36 transistors against 30); the shared decks are left as they are so that al_dfrbp2h_1's views stay byte-identical | `ALDER_CHAR_NETLIST=cells/<cell>/<cell>.spice ALDER_JOBS=2 make CELL=<cell> lib` (run.cpu_s in build/<cell>/lib/<cell>__tt_025C_1v80.json) |
