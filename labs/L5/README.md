# Lab L5: al_dfbbp2h_1, the D flip-flop with asynchronous set and reset

Draw `al_dfbbp2h_1`, a positive-edge D flip-flop with active-low asynchronous
set (`SET_B`) and reset (`RESET_B`) and outputs `Q` and `Q_N`, on one
double-height row: 5.44 um tall, VGND rails at the bottom and the top, the
shared VPWR rail in the middle, SITE `alder2h` (0.46 x 5.44 um). Aim for no
more than 13 double-height sites (the kit's `sky130_fd_sc_hd__dfbbp_1` is 26
unithd sites = 13).

- Schematic: `cells/al_dfbbp2h_1/al_dfbbp2h_1.spice` (36 transistors: L3's
  flip-flop with `SET_B` entering three NAND gates: the master's forward
  NAND, the slave's clocked feedback NAND and the output NAND that drives
  `Q`; `Q_N` is `Q` inverted).
- Model: `cells/al_dfbbp2h_1/al_dfbbp2h_1.v`. With both controls low, set
  wins (`Q` = 1); releasing `SET_B` while `RESET_B` is still low hands the
  flop to the reset.
- Stub: `labs/L5/al_dfbbp2h_1.py` — copy it, fill in `build()`. The upper half
  is the lower half mirrored: draw it inside `with c.upper():` in lower-half
  coordinates. `alder/strips.py` holds the strip helpers the reference uses.
- Grade: `make grade LAB=L5 SRC=<your script>`.

The grader's checks, each failing on a miss (as in L3):

- DRC clean in Magic (`drc(full)`) and in the kit's KLayout deck (feol, beol,
  offgrid), between kit tap cells (two stacked each side, the upper mirrored)
  and in a two-row abutment array sharing VGND, beside kit single-height cells
  in both halves;
- LVS against the schematic (netgen, judged on the whole report), and no signal
  label on two unconnected pieces;
- the extracted netlist (R and C) in ngspice at tt (1.80 V, 25 C) and ss
  (1.60 V, 100 C) gives the Verilog model's outputs on every vector of
  `tests/cases/al_dfbbp2h_1.stim` (99 vectors: every reachable state of the
  model and every change of one input from it: `SET_B` and `RESET_B` asserted
  in both clock phases, both together, released in both orders and held across
  clock edges). Outputs are sampled at the end of each 2 ns period; between
  20% and 80% of VDD counts as wrong;
- no kit cell is equal to yours on diff and poly in any orientation;
- the LEF written from your layout has SITE `alder2h`, height 5.44 um, the
  VGND/VPWR/VGND rails, and every pin on li1 or met1 lying on its own net;
- area: your width in sites is no more than the reference's. The report gives
  it in double-height sites and in unithd sites, beside the kit's
  `dfbbp_1`, `dfrbp_1`, `dfrtp_1` and `dfstp_1` counted both ways.
