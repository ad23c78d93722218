# Lab L3: al_dfrbp2h_1, the D flip-flop with asynchronous reset

Draw `al_dfrbp2h_1`, a positive-edge D flip-flop with an active-low asynchronous
reset (`RESET_B`) and outputs `Q` and `Q_N`, on one double-height row: 5.44 um
tall, VGND rails at the bottom and the top, the shared VPWR rail in the middle,
SITE `alder2h` (0.46 x 5.44 um). Aim for no more than 11 double-height sites
(the kit's `sky130_fd_sc_hd__dfrbp_1` is 23 unithd sites = 11.5).

- Schematic: `cells/al_dfrbp2h_1/al_dfrbp2h_1.spice` (30 transistors: its own
  clock inverters, a master with a clocked input inverter and a clocked NAND
  feedback that also sees `RESET_B`, a transmission gate, a slave NAND with a
  clocked feedback inverter, and two output inverters).
- Model: `cells/al_dfrbp2h_1/al_dfrbp2h_1.v`.
- Stub: `labs/L3/al_dfrbp2h_1.py` — copy it, fill in `build()`. The upper half
  is the lower half mirrored: draw it inside `with c.upper():` in lower-half
  coordinates.
- Grade: `make grade LAB=L3 SRC=<your script>`.

The grader's checks, each failing on a miss:

- DRC clean in Magic (`drc(full)`) and in the kit's KLayout deck (feol, beol,
  offgrid), between kit tap cells (two stacked each side, the upper mirrored)
  and in a two-row abutment array sharing VGND, beside kit single-height cells
  in both halves;
- LVS against the schematic (netgen, judged on the whole report), and no signal
  label on two unconnected pieces;
- the extracted netlist (R and C) in ngspice at tt (1.80 V, 25 C) and ss
  (1.60 V, 100 C) gives the Verilog model's outputs on every vector of
  `tests/cases/al_dfrbp2h_1.stim`. The stimulus starts with `RESET_B` low,
  changes the clock only on its own, and contains every reachable state of the
  model (inputs and Q) and every change of one input from each: capture of 0
  and 1, D toggling with CLK steady in both phases, `RESET_B` asserted in each
  clock phase with each stored value, `RESET_B` held low across clock edges
  with D = 1, and `RESET_B` released before and after a clock edge. A reset
  with CLK high must clear the master too, or Q comes back when `RESET_B` is
  released before the next rising edge. Outputs are sampled at the end of
  each 2 ns period; between 20% and 80% of VDD counts as wrong;
- no kit cell is equal to yours on diff and poly in any orientation;
- the LEF written from your layout has SITE `alder2h`, height 5.44 um, the
  VGND/VPWR/VGND rails, and every pin on li1 or met1 lying on its own net;
- area: your width in sites is no more than the reference's. The report gives
  it in double-height sites and in unithd sites, beside the kit's
  `dfrbp_1`, `dfrtp_1`, `dfstp_1` and `dfbbp_1` counted both ways.

Liberty (setup, hold, recovery, removal, clk->Q) is characterised for the
reference cell (`make CELL=al_dfrbp2h_1 lib`), not for a graded layout.
