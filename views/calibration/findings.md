# Kit calibration: findings (written by hand, 17 Dec 2026)

From `kit_calibration.md` of the same date (`make calibrate`, alder/ at commit
bc7a19b) and the one-off checks below.  Re-check after a change of the
characteriser: the report is regenerated, this note is not.

Which command made which figure: the "ours" figures are `make calibrate`'s
(kit_calibration.md); the "independent bench" column is the ranges the issue
on kit calibration gave, not a run of this project; the figures of the
one-off decks (items 1 and 2 of "Why, where found", the per-state values and
the non-seq comparison on the kit's extracted layout) came from decks written
for that issue and not kept in the project: no command here reproduces them.

## Update: the report regenerated after the characteriser's changes of issue 15

`make calibrate` rerun (alder/ at f4fbc36; kit_calibration.md of the same
date) after three changes: the release of the pin that wins while both
controls are active, with the other held, is measured (the kit's SET_B->Q
cell_fall and SET_B->Q_N cell_rise: no longer missing); that pin's forcing
edge is measured with the other held too (item 2 below: the kit's state);
the non-seq races run in all four CLK/D states, the worst written.  What
moved (the sections below keep the first run's numbers and reasoning):

- delays 0.988-1.271x (were 0.944-1.263x): the low end of item 2 is gone
  (dfbbp_1 SET_B->Q_N cell_fall [6][5] now from the RESET_B-held state, as
  the kit's); the high end is dfbbp_1 SET_B->Q_N cell_rise [0][6], the new
  release arc.
- transitions 0.996-1.489x (were 0.915-1.337x): the high end is dfbbp_1
  SET_B->Q_N fall_transition [2][0], 0.0706 ns in the RESET_B-held state with
  CLK high against the kit's 0.0474 ns.  Our states there give 0.0515 ns
  (CLK low, D high) to 0.0706 ns; the kit's value lies below all
  of them, so its table is not its worst state at that point (per-state
  values: build/calib/sky130_fd_sc_hd__dfbbp_1/lib/run/tt_025C_1v80_arc<N>.log).
- non-seq: ours - kit -0.0383 ... +0.0466 ns (were -0.0835 ... +0.0466): in
  the four CLK/D states the worst is CLK high, which moves our set-wins edge
  toward the kit's (setup [2][2] -0.2865 against the kit's -0.2482 ns).  On
  the kit's extracted layout a final-state criterion (the state ends set, a
  glitch allowed) gives setup values within 10 ps of our glitch-free band
  and the same hold values: the kit's Q does not glitch, so the kit's tables
  cannot tell the two apart (alder/char/race.py says why ours keeps the band).
- pin capacitance, leakage, constraints other than non-seq, max_capacitance:
  unchanged.

## Ours beside the independent bench

| figure | independent bench | ours (both kit flops, tt) | where ours falls outside |
|---|---|---|---|
| delays | 0.96-1.27x | 0.944-1.263x | low end: dfbbp_1 SET_B->Q_N clear cell_fall[6][5] 0.944, SET_B->Q preset cell_rise[6][0] 0.973 |
| transitions | 0.94-1.34x (rising edges high) | 0.915-1.337x; rise_transition 1.165-1.334x, fall_transition 0.915-1.337x | low end: dfbbp_1 SET_B->Q_N clear fall_transition[6][4] 0.915 |
| constraints | within 0.12 ns | within 0.120 ns | dfbbp_1 D setup_rising fall_constraint[2][2] +0.1199 ns (+0.1206 ns on the 12-step search grid before issue 25) |
| pin capacitance | 0.98-1.13x | 1.059-1.217x | high end, 9 of 21: fall_capacitance of both CLKs (1.207, 1.217), dfbbp_1 D, RESET_B, SET_B (1.208, 1.155, 1.196); capacitance of both CLKs (1.154, 1.151) and dfbbp_1 SET_B (1.164); dfbbp_1 SET_B rise_capacitance 1.134 |
| leakage | 1.0-2.4x | 1.016-2.353x per state, 1.627-1.639x per cell | inside |

## Why, where found

1. **Pin capacitance: convention (measurement window).**  Ours is the charge
   the pin's source gives over the whole swing / VDD, in the quiet states, so
   rise = fall there (dfrbp_1 CLK: 2.0700 fF both); the kit's rise and fall
   differ (1.874 / 1.715 fF).  One-off deck on our extraction of the kit
   dfrbp_1 (CLK toggled with a 0.1225/0.6 ns ramp, D = 0 = Q, RESET_B high;
   the charge of the CLK source integrated between the input's crossings):
   over the input's 20-80% part, charge / (0.6 VDD) = 1.875 fF rising and
   1.675 fF falling (10-90%: 1.892 / 1.674 fF), against the kit's 1.874 /
   1.715 fF; the full swing gives our 2.070 fF.  So for CLK the kit's figure is
   the capacitance over the middle of the input ramp, not the full-swing
   charge.  D does not fit one window as well (20-80%: rising 2.173 fF with
   CLK low, 2.378 fF with CLK high; falling 1.867 / 1.920 fF; kit 2.005 /
   1.949 fF): the kit's state or window for D is not found out.  Our async pins
   also take the worst of the quiet states and the arc events (dfrbp_1 RESET_B:
   1.04 / 1.08x in the quiet states, 1.063 / 1.125x reported).

2. **dfbbp_1 SET_B arcs at slow slews (delays 0.944x, transitions 0.915x):
   criterion (states measured).**  The kit's SET_B->Q_N cell_fall equals our
   netlist's delay with RESET_B held active while SET_B falls (both active:
   set wins), a state our flop windows do not measure for this arc.  One-off
   deck, our extraction of the kit dfbbp_1, SET_B falling with a 1.5/0.6 ns
   ramp, CLK = D = 0, Q_N loaded: at load 0.0592 pF ([6][5]) 1.2327 ns with
   RESET_B held low against the kit's 1.2324 ns; 1.1631 ns with RESET_B high,
   which is our table's 1.1632 ns.  At 0.0005 pF ([6][0]) 0.8603 ns (RESET_B
   low) and 0.8376 ns (high) against the kit's 0.8787 ns.  The kit also lists
   SET_B->Q cell_fall / fall_transition and SET_B->Q_N cell_rise /
   rise_transition (the SET_B release while RESET_B is held), which we do not
   have (the report's list).

3. **Rising transitions high (1.17-1.33x, the bench saw the same): most
   likely the model library.**  The shared note "Liberty characterisation from
   our own ngspice runs: evaluation", section "Accuracy vs kit Liberty", found
   rise_transition +17...+24% with the combined models (ours) and +5...+9% with
   the binned ones on dfrtp_1.  Not re-run here.

4. **max_capacitance 0.76-0.78x: follows from 3.**  It is the load at which
   the worst output transition reaches 1.5 ns; the kit's output pins carry
   max_transition 1.5004-1.5058 ns, i.e. the same rule on its own (lower)
   transitions.

5. **Output internal energy: convention, not found out.**  At light loads the
   kit's clock-arc energies are negative (Q rise -0.0065 pJ, Q_N fall -0.0051
   pJ on dfrbp_1 [0][0]) and ours positive (0.030 / 0.029 pJ): ours exceeds the
   kit by +0.033...+0.045 pJ on clock rise arcs where |kit| < 0.01 pJ; at the
   largest load the ratios are 1.09-1.11 (rise) and 1.14-1.16 (fall).  Ours is
   E(VPWR) - the clock pin's quiet energy - C VDD^2 / 2 on a DUT loaded on the
   one output, so Q's arc and Q_N's arc each carry the whole event's internal
   energy; how the kit splits it was not found out.  The ratio ranges of these
   types (-3.2...5.1) are near-zero kit values, not scale errors.

6. **Constraints (within 0.120 ns since issue 25).**  On the 12-step search
   grid one point lay past 0.12 ns: dfbbp_1 D setup fall at the slowest slews
   (1.5 / 1.5 ns), +0.1206 ns; on the 17-step grid (`make calibrate`, issue 25)
   it is +0.1199 ns.  Why it is the largest difference was not found out.

7. **Leakage 1.0-2.35x per state (inside the bench's range).**  At ss the kit
   Liberty is far above any simulation (below).

## Non-seq: our race criterion against the kit's dfbbp_1 tables

Both in the RESET_B frame (related SET_B; the kit's SET_B tables are the
transposes, as ours).  Write x = t(RESET_B 50%) - t(SET_B 50%): the state is
cleanly set (set wins) for x <= -setup and cleanly reset for x >= hold.

| SET_B slew / RESET_B slew (ns) | ours: set up to x / reset from x | kit | shift (ours - kit) | window ours / kit |
|---|---|---|---|---|
| 0.01 / 0.01 | 0.1124 / 0.1466 | 0.1042 / 0.1375 | +0.0082 / +0.0091 | 0.0341 / 0.0333 |
| 0.01 / 0.5 | 0.0957 / 0.1202 | 0.0609 / 0.1039 | +0.0348 / +0.0162 | 0.0245 / 0.0431 |
| 0.01 / 1.5 | 0.1406 / 0.1669 | 0.0751 / 0.1865 | +0.0655 / -0.0196 | 0.0263 / 0.1114 |
| 0.5 / 0.01 | 0.2436 / 0.2798 | 0.2269 / 0.2687 | +0.0167 / +0.0111 | 0.0362 / 0.0418 |
| 0.5 / 0.5 | 0.2048 / 0.2331 | 0.1677 / 0.2144 | +0.0371 / +0.0186 | 0.0283 / 0.0467 |
| 0.5 / 1.5 | 0.2401 / 0.2695 | 0.1758 / 0.2482 | +0.0643 / +0.0214 | 0.0294 / 0.0724 |
| 1.5 / 0.01 | 0.3718 / 0.4222 | 0.3310 / 0.3985 | +0.0408 / +0.0236 | 0.0503 / 0.0675 |
| 1.5 / 0.5 | 0.3109 / 0.3537 | 0.2535 / 0.3247 | +0.0574 / +0.0290 | 0.0428 / 0.0711 |
| 1.5 / 1.5 | 0.3317 / 0.3734 | 0.2482 / 0.3267 | +0.0835 / +0.0466 | 0.0416 / 0.0785 |

(In the kit's own terms: non_seq_setup_rising ours - kit = -0.0082 ... -0.0835
ns, ours always the smaller; non_seq_hold_rising ours - kit = +0.0091 ... +0.0466
ns, except [0][2] -0.0196.)

- At the fastest slews both edges agree within 9 ps and the window widths
  agree (34 vs 33 ps).
- Elsewhere our set-wins edge lies 17-84 ps later than the kit's, our
  reset-wins edge -20...+47 ps, and our window is narrower (25-50 ps against
  42-111 ps).  The kit's window grows with RESET_B's slew (fast SET_B: 33, 43,
  111 ps at RESET_B slews 0.01, 0.5, 1.5 ns), ours does not (34, 25, 26 ps).
- So the kit is more conservative on the set-wins side at slow RESET_B ramps
  (its setup values are larger), and less on the reset-wins side.  A criterion
  that moves both of our edges outward (a narrower band than 10% of VDD, or a
  delay push-out) would widen our window; whether that is the kit's rule was
  not found out.

## Kit dfrbp_1 leakage at ss_100C_1v60

`python3 -m alder calibrate --leakage ss_100C_1v60` (our leakage deck, mean
over the kit's 12 leakage states, ss models, 1.60 V, 100 C):

| netlist | cell_leakage_power |
|---|---|
| kit schematic netlist (libs.ref spice) | 0.0140 nW (states 0.0107-0.0173) |
| kit layout extracted (our R+C recipe) | 0.0334 nW (states 0.0307-0.0376) |
| kit Liberty sky130_fd_sc_hd__ss_100C_1v60.lib | 21.5214 nW |
| our al_dfrbp2h_1 (committed ss Liberty) | 0.0299 nW |

The independent check saw 0.014, 0.033, 21.5 and 0.030 nW: the same.  The
kit's ss figure is about 640 times its own netlists' leakage at that corner.
