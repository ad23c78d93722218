# al_dfbbp2h_1: single-event strike

Written by `make CELL=al_dfbbp2h_1 views` (alder/strike); `make CELL=al_dfbbp2h_1 strike` compares it with a fresh run. Do not edit.

A double-exponential current (ngspice EXP, TD2 = TD1, tau 5/100 ps) behind a series ammeter, with clamp
diodes to both rails, on one net at a time, tt 1.80 V 25 C, largest time step tau1/2; the injected charge
(the ammeter's integral) is within 1% of the request. The flop is reset and captures D on its clock edge;
D changes and the strike comes 0.4 ns later. Q is read once the cell has settled: 1 ns after the strike's
current has fallen below 1 uA (1 ns after the strike at least), and again 0.3 ns earlier; both readings within
10% of VDD of one rail, or the probe runs again 5 ns longer (never settled: the suite fails). Phase H: the clock
stays at its level after the edge (the master holds); L: it returns (the slave holds). A net at 1 (its value
just before the strike) loses charge (current out), a net at 0 gains it (current in), a net in between
(25% to 75% of VDD: a floating stack node) is struck both ways and the lower Qcrit shown.

Qcrit in fC: every net is struck at 30 charges from 0.5 fC to 10000 fC (geometric, neighbours 1.4071x apart), then 6 steps
of geometric bisection between the highest charge that held below the lowest that flipped and that one (within 0.27%);
`-`: no flip at any of them; `*`: the net holds again at a charge above its Qcrit (listed under the table).
Clock nets (the local clock inverters' outputs) are found from the netlist; every other internal net is a storage net.

## al_dfbbp2h_1

| net | class | H, stores 1 | H, stores 0 | L, stores 1 | L, stores 0 |
|---|---|---|---|---|---|
| m | storage | 18.09 | 11.13 | - | - |
| mb | storage | 33.95 | 37.37 | - | - |
| n10 | storage | - | - | - | - |
| n12 | storage | - | - | 10.72 | 30.84 |
| n13 | storage | - | - | - | - |
| n14 | storage | - | - | - | - |
| n3 | storage | - | - | - | - |
| n5 | storage | - | 1453.02 | - | - |
| n6 | storage | 44.10 | 11.07 | - | - |
| n7 | storage | - | - | - | - |
| p12 | storage | - | - | - | 27.57 |
| p3 | storage | - | - | - | - |
| p6 | storage | 25.86 | - | - | - |
| s | storage | 33.59 | - | 10.78 | 18.38 |
| sn | storage | - | - | 35.62 | 30.51 |
| ck | clock | 26.00 | - | 37.77 | - |
| ckb | clock | 71.28 | 38.38 | 24.65 | 27.13 |

## al_dfbbp2h_1 (C-only extraction)

| net | class | H, stores 1 | H, stores 0 | L, stores 1 | L, stores 0 |
|---|---|---|---|---|---|
| m | storage | 18.58 | 11.19 | - | - |
| mb | storage | 36.58 | 39.42 | - | - |
| n10 | storage | - | - | 5201.43 | - |
| n12 | storage | - | - | 10.78 | 31.34 |
| n13 | storage | - | - | - | - |
| n14 | storage | - | - | - | - |
| n3 | storage | - | - | - | - |
| n5 | storage | - | 642.27 | - | - |
| n6 | storage | 41.58 | 11.07 | - | - |
| n7 | storage | - | - | - | - |
| p12 | storage | - | - | - | 24.26 |
| p3 | storage | - | - | - | - |
| p6 | storage | 23.87 | - | - | - |
| s | storage | 36.58 | 4674.93 | 10.90 | 18.48 |
| sn | storage | - | - | 36.00 | 32.36 |
| ck | clock | 27.28 | - | 37.77 | 226.90 |
| ckb | clock | 65.45 | 40.70 | 25.59 | 28.62 |

## sky130_fd_sc_hd__dfrtp_1 (kit netlist)

| net | class | H, stores 1 | H, stores 0 | L, stores 1 | L, stores 0 |
|---|---|---|---|---|---|
| a_1108_47 | storage | 24.65 | - | 7.58 | 17.43 |
| a_1217_47 | storage | - | - | 7.46 | 31.17 |
| a_1270_413 | storage | - | - | - | 29.55 |
| a_1283_21 | storage | - | - | 21.23 | 14.53 |
| a_1462_47 | storage | - | - | 45.53 | - |
| a_448_47 | storage | - | - | - | - |
| a_543_47 | storage | 14.15 | 8.04 | - | - |
| a_639_47 | storage | 20.13 | 7.95 | - | - |
| a_651_413 | storage | 14.93 | - | - | - |
| a_761_289 | storage | 26.00 | 46.27 | - | - |
| a_805_47 | storage | - | - | - | - |
| a_193_47 | clock | 18.68 | 2504.05 | 28.47 | - |
| a_27_47 | clock | 32.02 | 31.17 | 17.43 | 19.39 |

## sky130_fd_sc_hd__dfxtp_1 (kit netlist)

| net | class | H, stores 1 | H, stores 0 | L, stores 1 | L, stores 0 |
|---|---|---|---|---|---|
| a_1017_47 | storage | - | - | 8.00 | 31.01 |
| a_1059_315 | storage | - | - | 47.01 | 28.32 |
| a_381_47 | storage | - | - | - | - |
| a_466_413 | storage | 17.80 | 8.17 | - | - |
| a_561_413 | storage | 28.47 | - | - | - |
| a_592_47 | storage | 30.03 | 8.04 | - | - |
| a_634_159 | storage | 24.39 | 47.01 | - | - |
| a_891_413 | storage | 23.62 | - | 8.08 | 18.38 |
| a_975_413 | storage | - | - | - | 31.34 |
| a_193_47 | clock | 18.48 | 2923.12 | 28.77 | - |
| a_27_47 | clock | 31.84 | 31.17 | 17.52 | 20.13 |

## sky130_fd_sc_hd__dfrtp_1 (our R+C extraction)

| net | class | H, stores 1 | H, stores 0 | L, stores 1 | L, stores 0 |
|---|---|---|---|---|---|
| a_1108_47 | storage | 31.51 | - | 10.55 | 21.00 |
| a_1217_47 | storage | - | - | 10.50 | 68.67 |
| a_1270_413 | storage | - | - | - | 54.59 |
| a_1283_21 | storage | - | - | 24.26 | 18.19 |
| a_1462_47 | storage | - | - | 2012.02 | - |
| a_448_47 | storage | - | - | - | - |
| a_543_47 | storage | 16.97 | 11.13 | - | - |
| a_639_47 | storage | 26.85 | 11.01 | - | - |
| a_651_413 | storage | 20.13 | - | - | - |
| a_761_289 | storage | 32.36 | 51.75 | - | - |
| a_805_47 | storage | - | - | - | - |
| a_193_47 | clock | 27.28 | - | 37.37 | - |
| a_27_47 | clock | 42.48 | 39.21 | 26.14 | 27.43 |

## Worst nets

| netlist | worst storage net | Qcrit (fC) | worst clock net | Qcrit (fC) |
|---|---|---|---|---|
| al_dfbbp2h_1 | n12 (L, stores 1, out) | 10.72 | ckb (L, stores 1, out) | 24.65 |
| al_dfbbp2h_1 (C-only extraction) | n12 (L, stores 1, out) | 10.78 | ckb (L, stores 1, out) | 25.59 |
| sky130_fd_sc_hd__dfrtp_1 (kit netlist) | a_1217_47 (L, stores 1, out) | 7.46 | a_27_47 (L, stores 1, out) | 17.43 |
| sky130_fd_sc_hd__dfxtp_1 (kit netlist) | a_1017_47 (L, stores 1, out) | 8.00 | a_27_47 (L, stores 1, out) | 17.52 |
| sky130_fd_sc_hd__dfrtp_1 (our R+C extraction) | a_1217_47 (L, stores 1, out) | 10.50 | a_27_47 (L, stores 1, out) | 26.14 |

## Pulse shape

The worst nets again, at other time constants (Qcrit in fC).

| netlist | net | 2/20 ps | 5/100 ps | 10/200 ps |
|---|---|---|---|---|
| al_dfbbp2h_1 | n12 (storage, L, stores 1, out) | 8.00 | 10.72 | 13.85 |
| al_dfbbp2h_1 | ckb (clock, L, stores 1, out) | 16.52 | 24.65 | 33.95 |
| al_dfbbp2h_1 (C-only extraction) | n12 (storage, L, stores 1, out) | 7.95 | 10.78 | 14.08 |
| al_dfbbp2h_1 (C-only extraction) | ckb (clock, L, stores 1, out) | 16.61 | 25.59 | 35.81 |
| sky130_fd_sc_hd__dfrtp_1 (kit netlist) | a_1217_47 (storage, L, stores 1, out) | 4.79 | 7.46 | 10.44 |
| sky130_fd_sc_hd__dfrtp_1 (kit netlist) | a_27_47 (clock, L, stores 1, out) | 9.14 | 17.43 | 26.85 |
| sky130_fd_sc_hd__dfxtp_1 (kit netlist) | a_1017_47 (storage, L, stores 1, out) | 5.22 | 8.00 | 11.13 |
| sky130_fd_sc_hd__dfxtp_1 (kit netlist) | a_27_47 (clock, L, stores 1, out) | 9.14 | 17.52 | 26.85 |
| sky130_fd_sc_hd__dfrtp_1 (our R+C extraction) | a_1217_47 (storage, L, stores 1, out) | 7.78 | 10.50 | 13.56 |
| sky130_fd_sc_hd__dfrtp_1 (our R+C extraction) | a_27_47 (clock, L, stores 1, out) | 17.71 | 26.14 | 35.81 |

## Our two extractions

al_dfbbp2h_1: the R+C netlist (the figures' and the test charge's basis) against the C-only one, which has
no wiring resistance; the entries where one flips and the other holds up to 10000 fC, or their Qcrit differ by more than 2x (fC):

| net | phase, stored | R+C | C-only |
|---|---|---|---|
| ck | L, stores 0 | - | 226.90 |
| n10 | L, stores 1 | - | 5201.43 |
| n5 | H, stores 0 | 1453.02 | 642.27 |
| s | H, stores 0 | - | 4674.93 |

## Figure

al_dfbbp2h_1 against sky130_fd_sc_hd__dfrtp_1 (our R+C extraction), the same extraction and harness: worst storage-net Qcrit 10.722 fC >= 0.9 x 10.496 fC = 9.446 fC (ratio 1.022): met.

Ratio against the kit netlists (no wiring R or C, no junction areas): sky130_fd_sc_hd__dfrtp_1 (kit netlist) 1.437; sky130_fd_sc_hd__dfxtp_1 (kit netlist) 1.341.
