# al_dfbbp2h_1: SET_B -> Q rise_transition at the slowest slew falls with load (study)

The committed Liberty's Q `preset` arc (related to SET_B) has a `rise_transition` row at the slowest
input slew (index_1 row 6) that does not rise with load:

| corner | slew | load index 0 .. 6 (ns) |
|---|---|---|
| tt_025C_1v80 | 1.5 ns | 0.4353, 0.4379, 0.4917, 0.4945, **0.4491**, 0.6273, 1.5506 |
| ss_100C_1v60 | 5.0 ns | 0.9744, 1.0146, 1.2174, **1.0178**, **0.6600**, 1.6487, 4.5067 |

**Conclusion: real, not a measuring artefact.** Q = NAND2(sn, SET_B) rises in two stages when SET_B
falls slowly: first through P18 (0.42 um, gate SET_B) alone, following SET_B's ramp, then through
P14 (0.94 um, gate sn) once sn falls, which happens late in the ramp (0.87 to 1.03 ns after SET_B's
50% crossing at tt, 2.24 to 2.77 ns at ss). At small loads Q's 20% and 80% crossings both come
before sn falls (P14 delivers no charge up to Q's 80% crossing), and 20-80% grows with load. From
a few fF on, sn's fall sets the 80% crossing (Q is still low when sn falls, and P14 delivers a growing
part of the charge), while the 20% crossing, still on P18 alone, keeps moving out with load: the
20-80% time shrinks with load, until the load makes both crossings load-limited and it grows again.
The same shape comes with reltol 1e-5 and 1 ps steps (within 4 ps), and from a state the study deck
sets itself (within 1.3 ps for CLK=1). The characteriser's settings are not the cause.

## Which state the written value comes from

An async arc is measured in every CLK/D state, and again after a pulse of the other async pin
(alder.char.delay.flop_windows); the Liberty gets the worst (alder.char.flop.figures). The
characteriser's per-window values (build/al_dfbbp2h_1/lib/run/<corner>_arc<N>.log, `t<N>_0`) at row 6
fall into two families. CLK=1 (windows 29, 34, 71, 76) goes through the master: mb = NAND2(m, SET_B)
rises, through the open transmission gate to s, and sn falls. CLK=0 (windows 21, 26, 61, 66) goes
through the slave's feedback NAND2(sn, SET_B) to s. The window that gives the written value:

| corner | j=0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| tt | 21 (CLK=0, D=1) | 61 (CLK=0, D=1, after RESET_B) | 71 (CLK=1, D=0, after RESET_B) | 34 (CLK=1, D=1) | 76 (CLK=1, D=1, after RESET_B) | 26 (CLK=0, D=0) | 21 |
| ss | 61 | 71 | 71 | 71 | 76 | 26 | 26 |

Each family is non-monotone in itself. In the committed files (windows 29/34/71/76, tt) the CLK=1 row
is 0.387, 0.414, 0.491, 0.494, 0.449, 0.621, 1.550, and the CLK=0 row (21/61) is 0.435, 0.438, 0.424,
0.387, 0.304, 0.626, 1.550. The worst of the two, load by load, is the written row. Both falls
in the written rows (tt j 3->4, ss j 2->3->4) are within the CLK=1 states.

## Method

`alder/char/monostudy.py` writes one small deck per (corner, state, settings): the extracted netlist
build/al_dfbbp2h_1/pex/al_dfbbp2h_1.pex.spice, SET_B falling with a ramp of slew/0.6 (1.5 ns -> 2.5 ns
at tt, 5.0 ns -> 8.33 ns at ss), the load on Q only, one transient per load (22 loads: the row's 7
and 3 geometric steps between each pair of the first 6). It measures Q's 20/50/80% crossings, sn's 80/50/20%
crossings at P14's gate (`x0.sn.t3`; the extraction's P14 is X13 and P18 is X4), Q at sn's 50% crossing,
and the charge P14 and P18 deliver up to Q's 80% crossing. Times are in ns after SET_B's 50% crossing,
so the Q 50% column is the cell_rise.
- state `arc<N>`: the characteriser's own arc deck of window N (its `.ic` of every node of both DUTs
  saved from the sequence run once), with only its measuring part replaced. It reproduces the
  characteriser's per-window values at the grid loads within 0.5 ps (e.g. tt arc76: 0.3869, 0.4141,
  0.4912, 0.4944, 0.4487, 0.6204, 1.5502; the log has 0.3873, 0.4142, 0.4914, 0.4945, 0.4491, 0.6205, 1.5503).
- state `own-clk1` / `own-clk0`: the deck sets the state (RESET_B low from 0, CLK up at 1 ns or held
  low, D = 1, RESET_B released at 2 ns, SET_B falling from 3 ns). At tt with the characteriser's settings:
  own-clk1 is within 1.3 ps of arc76 at every load. own-clk0 has the same shape as arc61, but up to 27 ps
  off at 19 fF, where sn falls about 17 ps later. The floating nodes' history differs, and the characteriser
  records such history effects already (alder.char.delay._sequence).
- settings `char`: the characteriser's delay decks (method=gear, chgtol=1e-17, reltol=3e-4, KLU, largest
  step deck.tmax = 80 ps at these ramps); `tight`: reltol 1e-5, chgtol 1e-17, largest step 1 ps.

Commands (each a single ngspice process, at most 3 at once):

    L=<the 22 loads, pF, comma-separated>
    python3 -m alder.char.monostudy --corner tt --state arc76 --settings char  --slew 1.5 --loads $L
    python3 -m alder.char.monostudy --corner tt --state arc76 --settings tight --slew 1.5 --loads $L
    ... the same for tt arc61, own-clk1, own-clk0 (char); ss arc71 and arc61 (char, tight) with --slew 5.0

## Numbers

Bold: the characteriser's settings. "grid j": the load is the table's index_2 entry j.

#### tt, state arc76

| load (fF) | grid j | Q 20% | Q 50% | Q 80% | 20-80% char | 20-80% tight | sn 80% | sn 50% | sn 20% | sn fall 80-20% | Q at sn 50% (/VDD) | charge to Q by P14 / P18 (fC) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 0 | 0.4593 | 0.6835 | 0.8463 | **0.3869** | 0.3855 | 0.9525 | 1.0255 | 1.0761 | 0.1236 | 0.931 | 0.0 / 9.7 |
| 0.637 |  | 0.4628 | 0.6892 | 0.8546 | **0.3918** | 0.3899 | 0.9528 | 1.0256 | 1.0762 | 0.1234 | 0.928 | 0.0 / 9.9 |
| 0.812 |  | 0.4668 | 0.6964 | 0.8648 | **0.3979** | 0.3955 | 0.9531 | 1.0258 | 1.0764 | 0.1232 | 0.924 | 0.0 / 10.2 |
| 1.03 |  | 0.4734 | 0.7055 | 0.8777 | **0.4043** | 0.4026 | 0.9536 | 1.0261 | 1.0766 | 0.1230 | 0.918 | 0.0 / 10.5 |
| 1.32 |  | 0.4799 | 0.7168 | 0.8939 | **0.4141** | 0.4115 | 0.9541 | 1.0264 | 1.0767 | 0.1226 | 0.908 | 0.0 / 10.9 |
| 1.68 |  | 0.4907 | 0.7311 | 0.9149 | **0.4242** | 0.4232 | 0.9545 | 1.0268 | 1.0772 | 0.1226 | 0.895 | 0.0 / 11.5 |
| 2.14 |  | 0.5015 | 0.7487 | 0.9416 | **0.4402** | 0.4386 | 0.9549 | 1.0272 | 1.0775 | 0.1225 | 0.874 | 0.0 / 12.3 |
| 2.73 |  | 0.5145 | 0.7707 | 0.9764 | **0.4619** | 0.4593 | 0.9551 | 1.0276 | 1.0778 | 0.1227 | 0.845 | 0.0 / 13.3 |
| 3.48 |  | 0.5332 | 0.7982 | 1.0244 | **0.4912** | 0.4902 | 0.9553 | 1.0280 | 1.0783 | 0.1229 | 0.803 | 0.0 / 14.7 |
| 4.43 |  | 0.5540 | 0.8322 | 1.0660 | **0.5120** | 0.5123 | 0.9551 | 1.0284 | 1.0785 | 0.1234 | 0.748 | 0.4 / 16.2 |
| 5.65 |  | 0.5792 | 0.8735 | 1.0914 | **0.5121** | 0.5116 | 0.9540 | 1.0287 | 1.0787 | 0.1246 | 0.682 | 1.3 / 17.3 |
| 7.2 |  | 0.6093 | 0.9235 | 1.1145 | **0.5052** | 0.5042 | 0.9543 | 1.0285 | 1.0783 | 0.1240 | 0.607 | 2.5 / 18.4 |
| 9.18 |  | 0.6450 | 0.9851 | 1.1394 | **0.4944** | 0.4938 | 0.9550 | 1.0280 | 1.0775 | 0.1225 | 0.537 | 4.2 / 19.6 |
| 11.7 |  | 0.6868 | 1.0561 | 1.1698 | **0.4830** | 0.4824 | 0.9554 | 1.0285 | 1.0779 | 0.1224 | 0.471 | 6.4 / 21.0 |
| 14.9 |  | 0.7359 | 1.0940 | 1.2077 | **0.4718** | 0.4712 | 0.9553 | 1.0287 | 1.0780 | 0.1227 | 0.403 | 9.4 / 22.6 |
| 19 |  | 0.7941 | 1.1249 | 1.2544 | **0.4602** | 0.4599 | 0.9546 | 1.0287 | 1.0783 | 0.1237 | 0.339 | 13.2 / 24.6 |
| 24.2 |  | 0.8646 | 1.1597 | 1.3133 | **0.4487** | 0.4484 | 0.9536 | 1.0288 | 1.0782 | 0.1246 | 0.282 | 18.1 / 27.1 |
| 30.9 |  | 0.9515 | 1.2021 | 1.3882 | **0.4368** | 0.4364 | 0.9526 | 1.0290 | 1.0780 | 0.1255 | 0.232 | 24.5 / 30.3 |
| 39.3 |  | 1.0533 | 1.2547 | 1.4832 | **0.4299** | 0.4287 | 0.9516 | 1.0292 | 1.0780 | 0.1264 | 0.189 | 32.7 / 34.3 |
| 50.1 |  | 1.1007 | 1.3209 | 1.6051 | **0.5043** | 0.5031 | 0.9508 | 1.0292 | 1.0780 | 0.1272 | 0.153 | 43.1 / 39.4 |
| 63.9 |  | 1.1384 | 1.4052 | 1.7588 | **0.6204** | 0.6202 | 0.9501 | 1.0292 | 1.0780 | 0.1279 | 0.123 | 56.5 / 45.8 |
| 168 | 6 | 1.3845 | 2.0465 | 2.9347 | **1.5502** | 1.5493 | 0.9483 | 1.0291 | 1.0780 | 0.1298 | 0.050 | 158.5 / 94.4 |

Tight against the characteriser's settings, largest difference over these loads: 20-80% 2.6 ps, Q 80% 1.7 ps, sn 50% 1.1 ps.

#### tt, state arc61

| load (fF) | grid j | Q 20% | Q 50% | Q 80% | 20-80% char | 20-80% tight | sn 80% | sn 50% | sn 20% | sn fall 80-20% | Q at sn 50% (/VDD) | charge to Q by P14 / P18 (fC) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 0 | 0.4614 | 0.6892 | 0.8967 | **0.4353** | 0.4357 | 0.8141 | 0.8707 | 0.9230 | 0.1089 | 0.757 | 0.2 / 10.6 |
| 168 | 6 | 1.2872 | 1.9491 | 2.8377 | **1.5506** | 1.5494 | 0.8189 | 0.8796 | 0.9297 | 0.1108 | 0.032 | 163.8 / 89.0 |

Tight against the characteriser's settings, largest difference over these loads: 20-80% 1.9 ps, Q 80% 1.5 ps, sn 50% 0.8 ps.

#### ss, state arc71

| load (fF) | grid j | Q 20% | Q 50% | Q 80% | 20-80% char | 20-80% tight | sn 80% | sn 50% | sn 20% | sn fall 80-20% | Q at sn 50% (/VDD) | charge to Q by P14 / P18 (fC) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 0 | 1.3696 | 1.9353 | 2.3203 | **0.9507** | 0.9491 | 2.6336 | 2.7557 | 2.8447 | 0.2111 | 0.940 | 0.0 / 8.7 |
| 0.658 |  | 1.3804 | 1.9518 | 2.3419 | **0.9615** | 0.9596 | 2.6346 | 2.7561 | 2.8453 | 0.2107 | 0.937 | 0.0 / 8.9 |
| 0.865 |  | 1.3947 | 1.9731 | 2.3698 | **0.9751** | 0.9731 | 2.6354 | 2.7566 | 2.8455 | 0.2102 | 0.933 | 0.0 / 9.2 |
| 1.14 |  | 1.4134 | 2.0006 | 2.4057 | **0.9923** | 0.9905 | 2.6362 | 2.7571 | 2.8460 | 0.2098 | 0.927 | 0.0 / 9.5 |
| 1.5 |  | 1.4374 | 2.0358 | 2.4518 | **1.0144** | 1.0130 | 2.6375 | 2.7580 | 2.8466 | 0.2091 | 0.916 | 0.0 / 10.0 |
| 1.97 |  | 1.4672 | 2.0808 | 2.5117 | **1.0445** | 1.0426 | 2.6389 | 2.7589 | 2.8470 | 0.2080 | 0.897 | 0.0 / 10.6 |
| 2.59 |  | 1.5054 | 2.1378 | 2.5937 | **1.0883** | 1.0858 | 2.6400 | 2.7601 | 2.8481 | 0.2082 | 0.866 | 0.0 / 11.5 |
| 3.4 |  | 1.5542 | 2.2098 | 2.7183 | **1.1641** | 1.1625 | 2.6403 | 2.7611 | 2.8488 | 0.2085 | 0.816 | 0.0 / 12.9 |
| 4.48 |  | 1.6139 | 2.3000 | 2.8311 | **1.2172** | 1.2187 | 2.6403 | 2.7617 | 2.8494 | 0.2091 | 0.747 | 0.5 / 14.4 |
| 5.89 |  | 1.6878 | 2.4111 | 2.8803 | **1.1925** | 1.1922 | 2.6389 | 2.7622 | 2.8502 | 0.2112 | 0.664 | 1.6 / 15.3 |
| 7.74 |  | 1.7774 | 2.5490 | 2.9231 | **1.1457** | 1.1451 | 2.6401 | 2.7616 | 2.8488 | 0.2088 | 0.581 | 3.3 / 16.1 |
| 10.2 |  | 1.8850 | 2.7452 | 2.9707 | **1.0858** | 1.0857 | 2.6418 | 2.7628 | 2.8494 | 0.2076 | 0.506 | 5.5 / 17.0 |
| 13.4 |  | 2.0127 | 2.8631 | 3.0305 | **1.0178** | 1.0176 | 2.6425 | 2.7637 | 2.8499 | 0.2075 | 0.428 | 8.5 / 18.0 |
| 17.6 |  | 2.1641 | 2.9189 | 3.1055 | **0.9414** | 0.9417 | 2.6428 | 2.7642 | 2.8506 | 0.2078 | 0.353 | 12.6 / 19.3 |
| 23.2 |  | 2.3444 | 2.9786 | 3.2028 | **0.8584** | 0.8584 | 2.6422 | 2.7649 | 2.8509 | 0.2087 | 0.288 | 18.0 / 20.9 |
| 30.5 |  | 2.5623 | 3.0520 | 3.3284 | **0.7661** | 0.7665 | 2.6415 | 2.7654 | 2.8512 | 0.2097 | 0.231 | 25.1 / 23.1 |
| 40.1 |  | 2.8320 | 3.1464 | 3.4915 | **0.6595** | 0.6558 | 2.6405 | 2.7658 | 2.8516 | 0.2111 | 0.184 | 34.5 / 25.9 |
| 52.7 |  | 2.9106 | 3.2683 | 3.7019 | **0.7913** | 0.7894 | 2.6393 | 2.7662 | 2.8517 | 0.2124 | 0.145 | 46.7 / 29.9 |
| 69.3 |  | 2.9794 | 3.4260 | 3.9712 | **0.9919** | 0.9909 | 2.6385 | 2.7665 | 2.8519 | 0.2134 | 0.114 | 62.4 / 35.4 |
| 91.1 |  | 3.0629 | 3.6293 | 4.3175 | **1.2546** | 1.2534 | 2.6378 | 2.7667 | 2.8521 | 0.2143 | 0.088 | 82.7 / 43.1 |
| 120 | 5 | 3.1699 | 3.8898 | 4.7678 | **1.5979** | 1.5969 | 2.6374 | 2.7670 | 2.8523 | 0.2149 | 0.068 | 108.9 / 53.5 |
| 359 | 6 | 4.0101 | 5.9652 | 8.5017 | **4.4916** | 4.4912 | 2.6359 | 2.7670 | 2.8527 | 0.2168 | 0.024 | 325.8 / 142.2 |

Tight against the characteriser's settings, largest difference over these loads: 20-80% 3.7 ps, Q 80% 3.2 ps, sn 50% 1.5 ps.

#### ss, state arc61

| load (fF) | grid j | Q 20% | Q 50% | Q 80% | 20-80% char | 20-80% tight | sn 80% | sn 50% | sn 20% | sn fall 80-20% | Q at sn 50% (/VDD) | charge to Q by P14 / P18 (fC) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 0 | 1.3717 | 1.9459 | 2.3466 | **0.9749** | 0.9733 | 2.1309 | 2.2425 | 2.3421 | 0.2112 | 0.629 | 1.1 / 8.9 |
| 120 | 5 | 2.7721 | 3.5227 | 4.4172 | **1.6451** | 1.6439 | 2.1479 | 2.2628 | 2.3559 | 0.2081 | 0.037 | 118.4 / 44.0 |
| 359 | 6 | 3.6484 | 5.6169 | 8.1536 | **4.5052** | 4.5045 | 2.1483 | 2.2636 | 2.3568 | 0.2085 | 0.013 | 335.8 / 132.1 |

Tight against the characteriser's settings, largest difference over these loads: 20-80% 1.8 ps, Q 80% 1.3 ps, sn 50% 1.4 ps.

## Reading

- tt, CLK=1 (arc76): sn falls at 0.95 to 1.08 ns whatever the load. Up to 2.7 fF, Q reaches 80% (0.85 to 0.98 ns)
  before P14 conducts: sn is then above or barely below its 80% level, P14 has delivered under 0.05 fC,
  and Q is already at 0.85 to 0.93 VDD when sn crosses 50%. Meanwhile
  20-80% grows from 0.387 to 0.462 ns. From 4.4 fF on, Q's 80% crossing waits for sn (1.07 ns, then
  1.09, 1.11, ...: it moves 0.42 ns from 4.4 to 39 fF, while the 20% crossing moves 0.50 ns), so 20-80%
  falls from 0.512 ns (4.4 to 5.7 fF) to 0.430 ns (39 fF). From 50 fF on, both crossings are load-limited
  and 20-80% grows (0.504, 0.620, 1.550 ns).
- tt, CLK=0 (arc61): sn falls earlier (50% at 0.87 ns), so P14 already helps from the smallest load,
  and 20-80% falls from 0.440 ns (1.0 fF) to 0.303 ns (24 fF) before growing.
- ss: the same two stages, stretched by the 8.33 ns ramp. In CLK=1 (arc71), sn's 50% crossing is at
  2.76 ns; 20-80% peaks at 1.217 ns (4.5 fF) and falls to 0.660 ns (40 fF). In CLK=0 (arc61), it falls
  from 0.975 ns (0.5 fF) to 0.404 ns (17.6 fF).
- The numerical settings are not the cause. Tight settings move no 20-80% by more than 3.7 ps, and the
  dips are 45 ps (tt) and 560 ps (ss) deep. An interpolating STA between the grid points under-reads
  the peak: the xcheck's off-grid allowance for this arc already names the effect (alder/xcheck/seqarcs.py docstring).
