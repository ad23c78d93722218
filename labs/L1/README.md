# Lab L1: al_maj3_1, the majority voter

Draw `al_maj3_1` (Y = AB + BC + CA) on one unithd row, 2.72 um tall, in no more
than 8 sites (the kit's `sky130_fd_sc_hd__maj3_1` is 8 sites).

- Schematic: `cells/al_maj3_1/al_maj3_1.spice` (12 transistors: a mirror majority
  stage and an output inverter).
- Stub: `labs/L1/al_maj3_1.py` — copy it, fill in `build()`.
- Grade: `make grade LAB=L1 SRC=<your script>`.

The grader's checks: DRC clean in Magic (drc(full)) and in the kit's KLayout deck,
beside the kit's tap cells and abutted in a two-row array; LVS against the
schematic; the extracted netlist (R and C) in ngspice at tt and ss gives the
Verilog model's outputs on every vector of `tests/cases/al_maj3_1.stim`; no kit
cell is equal to yours on diff and poly in any orientation; and your cell is no
wider than the reference.
