# GAPS: figures not yet met

One row per figure an issue asks for that is not yet met, with its measured
value and the command that measured it. No release is cut while a row remains.

| figure | target | measured | how measured |
|---|---|---|---|
| al_dfrbp2h_1 setup + hold window (D vs CLK, tt) | no wider than the kit dfrbp_1's + 10% at every grid point, rise and fall | 17 of 18 points over: [0][0] rise 0.0580 ns (limit 0.0272), fall 0.1205 ns (limit 0.0742); [1][1] rise 0.0311 (0.0272), fall 0.1038 (0.0850); only rise [1][0] meets it (0.0205 vs 0.0219; setup and hold from a clocked-in value since issue 7, 1.5 ps wider than before; since issue 25 on the 17-step search grid, up to 0.9 ps narrower than on the 12-step one). Cause: wiring and junction capacitance on ck, m and mb loading the weak D->m stage (0.42 um stacks); no layout change within 11 sites closes it (all wiring R and C removed still gives 0.1004 / 0.0309 at [0][0]). Sizing P3/P4 1.0, N3/N4 0.84, clock inverter 2 0.64/1.0 meets all 18 points in simulation but needs a re-floorplan | views/al_dfrbp2h_1/al_dfrbp2h_1__tt_025C_1v80.lib (`make CELL=al_dfrbp2h_1 views`) against the kit's tt Liberty; tests/test_flop_figures.py |
| al_dfbbp2h_1 width | <= 12 double-height sites (kit dfbbp_1: 26 single-height = 13) | 13 double-height sites (5.98 x 5.44 um), as the kit dfbbp_1. The two clock columns are one poly line through both halves, so both halves share their x: at every pitch's rule minimum the lower half needs 2.735 um left of it (clock inverters, break, RESET_B, mb) and the upper half 2.735 um right of it (transmission gate, feedback, output NAND), 5.47 of the 5.52 um of 12 sites before the 0.35 um of pad offsets in the clock/feedback corner; a second floorplan study found every gate order 0.24 to 0.405 um short at minimum pitches (each strip already has the one diffusion break its Euler path needs), and unshared clock columns need two more poly jogs across the middle rail where only 0.47 um of the 0.66 um they take is free | views/al_dfbbp2h_1/al_dfbbp2h_1.lef (`make CELL=al_dfbbp2h_1 lef`); tests/test_flop_figures.py, `make grade LAB=L5 SRC=cells/al_dfbbp2h_1/al_dfbbp2h_1.py` |
| al_dfbbp2h_1 Q drive with SET_B and RESET_B both low | Q's max_capacitance and SET_B->Q delays beside the kit dfbbp_1's | Q max_capacitance 0.0490 pF tt, 0.0134 pF ss (kit 0.1685, 0.1071); SET_B->Q cell_rise [6][6] 4.008 ns tt (kit 2.029), rise_transition 4.676 ns (kit 1.498). Since issue 15 the preset arc is measured with RESET_B held too (as the kit's dfbbp_1 takes its SET_B->Q_N cell_fall [6][5]): there Q = NAND2(sn, SET_B) is pulled up by P18 (0.42 um) alone, RESET_B holding sn high. Fix not made: P18 as wide as P14 (0.94 um) or Q's pull-up restructured, a re-layout of a cell already one site over its width | views/al_dfbbp2h_1/*.lib (`make CELL=al_dfbbp2h_1 views`); cross-checked by `make CELL=al_dfbbp2h_1 xcheck` |
| Kit calibration beside the independent bench (our characteriser on the kit's own dfrbp_1 and dfbbp_1, tt) | delays 0.96-1.27x, transitions 0.94-1.34x, constraints within 0.12 ns, pin capacitance 0.98-1.13x, leakage 1.0-2.4x (the issue's independent bench) | leakage inside (1.016-2.353x); constraints inside since issue 25's 17-step search grid: within 0.1199 ns (dfbbp_1 D setup fall [2][2], 0.1206 ns on the 12-step grid). Outside: delays 0.988-1.271x (high: dfbbp_1 SET_B->Q_N cell_rise [0][6]); transitions 0.996-1.489x (high: dfbbp_1 SET_B->Q_N fall_transition [2][0], our worst state there is RESET_B held with CLK high, 0.0706 ns, where the kit's 0.0474 ns lies below every state we measure, 0.0515 ns at best: the kit's table is not its worst state there); pin capacitance 1.059-1.217x: ours is the full-swing charge / VDD in the worst state, the kit's looks like the charge over the middle of the input ramp (dfrbp_1 CLK over 20-80%: 1.875 / 1.675 fF against the kit's 1.874 / 1.715 fF; full swing 2.070 fF), a convention not changed here. Output-arc internal energy at light loads: ours 0.033 to 0.045 pJ above the kit's on the clock arcs (kit negative there), how the kit splits it not found | views/calibration/kit_calibration.md and findings.md (`make calibrate`); tests/test_calibration.py holds the ranges |
| al_dfbbp2h_1's arcs from saved states against the whole sequence (tests/test_arcstate.py) | every arc window's delay within 0.2%, energy within 0.5% of the sequence run at the same point | listed miss: SET_B's release under RESET_B held, at the largest slew and load (6,6), Q loaded: delay 1.4075 ns from the saved state against 1.3896 ns in the sequence (+1.3%, each of the four CLK/D states), energy -10.4 to -15.1 fJ against -11.7 to -16.4 fJ. The state before it depends on how Q rose under that load (the saved state comes from the fast, lightly loaded sequence); the DC state (both held long) gives 1.4088 ns. The Liberty takes the worst of the saved and the DC state, which the test holds at or above the sequence's delay and transition; energies are the mean | `pytest tests/test_arcstate.py` |
| Cross-check's off-grid allowance (the table's own interpolation error) | a clean row that passes only by its allowance, to test the allowance's edges on | none on today's flops: al_dfbbp2h_1's SET_B->Q rise_transition off[2.5][4.5], the case until issue 15, now passes within the plain 4% (sim/lib - 1 = -0.05% tt, -0.08% ss: the RESET_B-held state makes that row smooth); tests/test_xcheck_seq.py::test_off_grid_allowance_edges is a listed miss (xfail, strict) until a row needs the allowance | `make CELL=al_dfbbp2h_1 xcheck` report |
| CI time (issue 25's figures) and of the specification's 17-cell library (projected) | today's cells on 8 cores: CPU at most 3000 s, wall at most 8 min; on 2 cores at most 35 min; the cost table's projection of the 17-cell library at most 45 min on 8 cores (the specification's CI limit: 60 min); the longest scope at most 25% of the run's wall | none met. Clean clone, empty HOME, 8 cores, f59d8ec (18 Dec, issue 26): 11,121 CPU-s (17,817 at 3e86a27, 8,883 at 9516a88), wall 1,754 s, utilisation 0.80; that run failed 9 tests (8 from a test-helper change, 1 a timing-dependent slot test), both fixed after it; longest scope tests/test_fresh_views.py 1,168 s, 67% of the wall (tests waiting for other workers' fresh runs; moved into those runs' scopes after it, not measured); projection 246 min on 8 cores, 984 min on 2. By kind: characterisation 5,584 (the kit calibration's brackets 1,973, al_dfbbp2h_1's fresh runs 2,244), cross-check 2,986 (6,152 before: its stimuli no longer follow values or labels under test, leakage states as sweep trials), strike 1,433 (2,778 before: scan probes forked from one paused run). 2 cores (taskset -c 0,1), 6f4dbbf, before the cross-check and strike cuts: green, 2306 passed, 8 xfailed, 9,008 s (150 min) wall, 17,442 CPU-s, utilisation 0.97, longest scope 35%. What is left is mostly simulation each committed figure needs once: every delay, transition and energy of both flops at two corners and of the two kit flops (about 1,550 transients per corner of al_dfbbp2h_1, 0.5 CPU-s each) | `.ci/run` cost table (`python3 -m alder.costs build/ci/cost`), clean clone, 8 cores and `taskset -c 0,1`, 18 Dec |
| The strike report's pulse-shape rows decked like its tables | every Qcrit of a report found in decks of the same make (each net's current source and clamp diodes present, only the struck net's source on) | not so: the tables' scans and bisections carry every net's source and clamps, the pulse-shape rows (2/20 and 10/200 ps) only the struck net's; on the kit dfxtp_1's a_1059_315 (L, stores 0) the clamps on the other nets moved Qcrit by 1.1% (28.32 fC with them, (27.94, 28.09] fC without; found by a helper in issue 25 while bracketing the committed reports). The CI check strikes every figure, the pulse-shape rows too, in decks of its own make, each like the section it checks | `make CELL=al_dfrbp2h_1 strike`; `pytest tests/test_strike.py` |
| Cross-check of the flops' constraints off the grid (the geometric middle of each table's first cell, tt and ss) | each off-grid row's bracket met: the table's own interpolated value +- the off-grid tolerance (3% + 0.001 x the probes' span), the safe side passing in every state, the other failing in one; since issue 25 without the allowance for the table's own interpolation error that the search-based check added (a bracket has no grid values of ours to interpolate) | 33 rows miss (al_dfrbp2h_1 15, al_dfbbp2h_1 18); every grid row and every max_capacitance row meets its bracket. Both runs pass (25: the interpolated table value lies above the boundary by more than the tolerance, pessimistic): `al_dfrbp2h_1 ss_100C_1v60 min_pulse_width: CLK min_pulse_width rise_constraint (CLK) off[0.5]: related slew 0.1581 ns`, `al_dfrbp2h_1 ss_100C_1v60 min_pulse_width: CLK min_pulse_width fall_constraint (CLK) off[0.5]: related slew 0.1581 ns`, `al_dfrbp2h_1 ss_100C_1v60 setup_rising: D setup_rising rise_constraint (CLK) off[0.5][0.5]: related slew 0.1581 ns, constrained slew 0.1581 ns`, `al_dfrbp2h_1 ss_100C_1v60 setup_rising: D setup_rising fall_constraint (CLK) off[0.5][0.5]: related slew 0.1581 ns, constrained slew 0.1581 ns`, `al_dfrbp2h_1 ss_100C_1v60 min_pulse_width: RESET_B min_pulse_width fall_constraint (RESET_B) off[0.5]: related slew 0.1581 ns`, `al_dfrbp2h_1 ss_100C_1v60 recovery_rising: RESET_B recovery_rising rise_constraint (CLK) off[0.5][0.5]: related slew 0.1581 ns, constrained slew 0.1581 ns`, `al_dfrbp2h_1 tt_025C_1v80 min_pulse_width: CLK min_pulse_width rise_constraint (CLK) off[0.5]: related slew 0.07071 ns`, `al_dfrbp2h_1 tt_025C_1v80 min_pulse_width: CLK min_pulse_width fall_constraint (CLK) off[0.5]: related slew 0.07071 ns`, `al_dfrbp2h_1 tt_025C_1v80 setup_rising: D setup_rising rise_constraint (CLK) off[0.5][0.5]: related slew 0.07071 ns, constrained slew 0.07071 ns`, `al_dfrbp2h_1 tt_025C_1v80 setup_rising: D setup_rising fall_constraint (CLK) off[0.5][0.5]: related slew 0.07071 ns, constrained slew 0.07071 ns`, `al_dfrbp2h_1 tt_025C_1v80 min_pulse_width: RESET_B min_pulse_width fall_constraint (RESET_B) off[0.5]: related slew 0.07071 ns`, `al_dfbbp2h_1 ss_100C_1v60 min_pulse_width: CLK min_pulse_width rise_constraint (CLK) off[0.5]: related slew 0.1581 ns`, `al_dfbbp2h_1 ss_100C_1v60 min_pulse_width: CLK min_pulse_width fall_constraint (CLK) off[0.5]: related slew 0.1581 ns`, `al_dfbbp2h_1 ss_100C_1v60 setup_rising: D setup_rising rise_constraint (CLK) off[0.5][0.5]: related slew 0.1581 ns, constrained slew 0.1581 ns`, `al_dfbbp2h_1 ss_100C_1v60 setup_rising: D setup_rising fall_constraint (CLK) off[0.5][0.5]: related slew 0.1581 ns, constrained slew 0.1581 ns`, `al_dfbbp2h_1 ss_100C_1v60 min_pulse_width: RESET_B min_pulse_width fall_constraint (RESET_B) off[0.5]: related slew 0.1581 ns`, `al_dfbbp2h_1 ss_100C_1v60 recovery_rising: RESET_B recovery_rising rise_constraint (CLK) off[0.5][0.5]: related slew 0.1581 ns, constrained slew 0.1581 ns`, `al_dfbbp2h_1 ss_100C_1v60 min_pulse_width: SET_B min_pulse_width fall_constraint (SET_B) off[0.5]: related slew 0.1581 ns`, `al_dfbbp2h_1 ss_100C_1v60 recovery_rising: SET_B recovery_rising rise_constraint (CLK) off[0.5][0.5]: related slew 0.1581 ns, constrained slew 0.1581 ns`, `al_dfbbp2h_1 tt_025C_1v80 min_pulse_width: CLK min_pulse_width rise_constraint (CLK) off[0.5]: related slew 0.07071 ns`, `al_dfbbp2h_1 tt_025C_1v80 min_pulse_width: CLK min_pulse_width fall_constraint (CLK) off[0.5]: related slew 0.07071 ns`, `al_dfbbp2h_1 tt_025C_1v80 setup_rising: D setup_rising rise_constraint (CLK) off[0.5][0.5]: related slew 0.07071 ns, constrained slew 0.07071 ns`, `al_dfbbp2h_1 tt_025C_1v80 setup_rising: D setup_rising fall_constraint (CLK) off[0.5][0.5]: related slew 0.07071 ns, constrained slew 0.07071 ns`, `al_dfbbp2h_1 tt_025C_1v80 min_pulse_width: RESET_B min_pulse_width fall_constraint (RESET_B) off[0.5]: related slew 0.07071 ns`, `al_dfbbp2h_1 tt_025C_1v80 min_pulse_width: SET_B min_pulse_width fall_constraint (SET_B) off[0.5]: related slew 0.07071 ns`. Both runs fail (8: optimistic by more than the tolerance): `al_dfrbp2h_1 ss_100C_1v60 hold_rising: D hold_rising rise_constraint (CLK) off[0.5][0.5]: related slew 0.1581 ns, constrained slew 0.1581 ns`, `al_dfrbp2h_1 ss_100C_1v60 hold_rising: D hold_rising fall_constraint (CLK) off[0.5][0.5]: related slew 0.1581 ns, constrained slew 0.1581 ns`, `al_dfrbp2h_1 tt_025C_1v80 hold_rising: D hold_rising rise_constraint (CLK) off[0.5][0.5]: related slew 0.07071 ns, constrained slew 0.07071 ns`, `al_dfrbp2h_1 tt_025C_1v80 hold_rising: D hold_rising fall_constraint (CLK) off[0.5][0.5]: related slew 0.07071 ns, constrained slew 0.07071 ns`, `al_dfbbp2h_1 ss_100C_1v60 hold_rising: D hold_rising rise_constraint (CLK) off[0.5][0.5]: related slew 0.1581 ns, constrained slew 0.1581 ns`, `al_dfbbp2h_1 ss_100C_1v60 hold_rising: D hold_rising fall_constraint (CLK) off[0.5][0.5]: related slew 0.1581 ns, constrained slew 0.1581 ns`, `al_dfbbp2h_1 ss_100C_1v60 non_seq_hold_rising: RESET_B non_seq_hold_rising rise_constraint (SET_B) off[0.5][0.5]: related slew 0.1581 ns, constrained slew 0.1581 ns`, `al_dfbbp2h_1 ss_100C_1v60 non_seq_setup_rising: SET_B non_seq_setup_rising rise_constraint (RESET_B) off[0.5][0.5]: related slew 0.1581 ns, constrained slew 0.1581 ns`. Likely cause, not measured: the boundary is curved across the first cell of the kit's 3 x 3 constraint grid, which the table interpolates linearly; the grid (the kit twin's template) not changed here | `make CELL=al_dfrbp2h_1 xcheck`, `make CELL=al_dfbbp2h_1 xcheck`; tests/test_xcheck_seq.py::test_flop_passes (conftest.gap_key) |
| The characteriser's decks confirm the corner they ran | every simulation reads back the temperature and supply it ran at, as `make CELL=<cell> sim` and `make CELL=<cell> strike` do since issue 16 | not checked: alder/char/deck.py writes `.temp` and VPWR from its corner table, which the characteriser holds to the kit Liberty's header (a wrong table fails), but a deck that ignored them would not be caught (found by a helper in issue 16) | `make CELL=<cell> lib` |

## Not built yet

The specification's parts (PARTS.md) that do not exist yet, each named by its
id; `python3 -m alder gaps` (tests/test_gaps.py) fails when a part not built
lacks its row here, when a built part keeps one, or when a row names no
command. No release while a row remains.

| parts | specification | state | how measured |
|---|---|---|---|
| `al_tmrdff2h_1`, `L9` | L9: TMR flip-flop with reset and its majority voter, double height; lab, stub and grader; holds on every single-node strike at 10x the plain flop's worst Qcrit | not built (issue 18) | `make CELL=al_tmrdff2h_1 views`, `make grade LAB=L9 SRC=cells/al_tmrdff2h_1/al_tmrdff2h_1.py` |
| `al_dicedff2h_1`, `L7` | L7: DICE-DICE flip-flop with reset; lab, stub and grader; the strike test as L9's | not built (issue 19) | `make CELL=al_dicedff2h_1 views`, `make grade LAB=L7 SRC=cells/al_dicedff2h_1/al_dicedff2h_1.py` |
| `fault-strike-hold` | at the test charge (10x the plain flop's worst Qcrit) the TMR and DICE-DICE cells hold on every single-node strike in hold, every charge from the test charge to 10 pC (alder.strike.suite.hold_scan) | not built: no hardened cell yet (issues 18, 19) | `pytest tests/test_strike_hard.py` |
| `fault-dice-cut` | one DICE cross-coupling gate cut: the checks fail on the damaged copy | not built: no DICE cell yet (issue 19) | `pytest tests/test_strike_hard.py` |
| `block-counter` | the block: an 8-bit counter with TMR state and a DICE reset register (today's block, al_tmr_reg, is a TMR register of al_dfrbp2h_1, al_maj3_1 and al_dfbbp2h_1) | not built (issue 20) | `make block` |
| `al_muxc2_1`, `L2` | L2: the second single-height helper on unithd; lab, stub and grader | not built | `make CELL=al_muxc2_1 views`, `make grade LAB=L2 SRC=cells/al_muxc2_1/al_muxc2_1.py` |
| `al_dfsbp2h_1`, `L4` | L4: flip-flop with asynchronous set, double height; lab, stub and grader | not built | `make CELL=al_dfsbp2h_1 views`, `make grade LAB=L4 SRC=cells/al_dfsbp2h_1/al_dfsbp2h_1.py` |
| `al_dicel2h_1`, `L6` | L6: DICE latch, double height; lab, stub and grader | not built | `make CELL=al_dicel2h_1 views`, `make grade LAB=L6 SRC=cells/al_dicel2h_1/al_dicel2h_1.py` |
| `al_dmdff2h_1`, `L8` | L8: dual-modular flip-flop with C-element, double height; lab, stub and grader | not built | `make CELL=al_dmdff2h_1 views`, `make grade LAB=L8 SRC=cells/al_dmdff2h_1/al_dmdff2h_1.py` |
| `al_dfrbp2h_2`, `al_dfrbp2h_4`, `al_dfsbp2h_2`, `al_dfsbp2h_4`, `al_dfbbp2h_2`, `al_dfbbp2h_4`, `al_tmrdff2h_2`, `al_tmrdff2h_4` | drives _2 and _4 of L3, L4, L5 and L9: eight cells | not built | `make CELL=<cell> views` for each |
| `corner-ff` | one Liberty per corner: tt, ss and ff (1.95 V, -40 C) | tt and ss only; the characteriser knows no ff corner yet (alder.char.deck.CORNERS) | `make CELL=<cell> views` (writes views/<cell>/<cell>__<corner>.lib) |
| `release-make-corners` | a make target that sweeps all corners | not built | `make corners` |
| `release-dmtspc`, `release-ccdmtspc` | next release: DM-TSPC and CCDM-TSPC labs, dynamic nodes without keepers | not built | `pytest tests/test_tspc.py` |
| `release-fmin`, `release-strike-margin` | next release: the TSPC labs' minimum-clock-frequency and strike-margin tests | not built | `pytest tests/test_tspc.py` |
