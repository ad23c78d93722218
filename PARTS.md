# The specification's parts

Every cell, lab, fault, block, corner and next-release item the specification
names, one row each, and what must exist for it to count as built.
`python3 -m alder gaps` (alder/parts.py; tests/test_gaps.py) holds GAPS.md to
this list: a part not built has a row in GAPS.md's "Not built yet" table
naming its id, a built part has none, and every GAPS.md row names the command
that measures it.

Evidence (the last column), each item must exist:
- `cell`: cells/<id>/<id>.spice, .py, .v; tests/cases/<id>.stim; views/<id>/<id>.lef,
  .v, .md and its Liberty at tt and ss (views/<id>/<id>__tt_025C_1v80.lib,
  __ss_100C_1v60.lib); a flop also views/<id>/<id>.strike.md;
- `lab`: labs/<lab>/README.md and the stub labs/<lab>/<cell>.py, the cell given in
  the evidence column;
- otherwise each listed item: a path; `tests/<file>.py::<test>`, a test of that
  name defined in that file; `make:<target>`, a rule of that target in the
  Makefile; a path with `{cell}` is each built cell's.

| id | kind | part (the specification's words) | evidence |
|---|---|---|---|
| al_maj3_1 | cell | L1: 3-input majority voter, single height on unithd (a helper) | cell |
| al_muxc2_1 | cell | L2: the second single-height helper on unithd | cell |
| al_dfrbp2h_1 | cell | L3: static master-slave flip-flop with asynchronous reset, double height | cell |
| al_dfsbp2h_1 | cell | L4: static master-slave flip-flop with asynchronous set, double height | cell |
| al_dfbbp2h_1 | cell | L5: static master-slave flip-flop with asynchronous set and reset, double height | cell |
| al_dicel2h_1 | cell | L6: DICE latch, double height | cell |
| al_dicedff2h_1 | cell | L7: DICE-DICE flip-flop with reset, double height | cell |
| al_dmdff2h_1 | cell | L8: dual-modular flip-flop with C-element, double height | cell |
| al_tmrdff2h_1 | cell | L9: TMR flip-flop with its majority voter, double height | cell |
| al_dfrbp2h_2 | cell | drive _2 of L3 | cell |
| al_dfrbp2h_4 | cell | drive _4 of L3 | cell |
| al_dfsbp2h_2 | cell | drive _2 of L4 | cell |
| al_dfsbp2h_4 | cell | drive _4 of L4 | cell |
| al_dfbbp2h_2 | cell | drive _2 of L5 | cell |
| al_dfbbp2h_4 | cell | drive _4 of L5 | cell |
| al_tmrdff2h_2 | cell | drive _2 of L9 | cell |
| al_tmrdff2h_4 | cell | drive _4 of L9 | cell |
| L1 | lab | L1 lab: reference cell, student stub, grader | lab al_maj3_1 |
| L2 | lab | L2 lab: reference cell, student stub, grader | lab al_muxc2_1 |
| L3 | lab | L3 lab: reference cell, student stub, grader | lab al_dfrbp2h_1 |
| L4 | lab | L4 lab: reference cell, student stub, grader | lab al_dfsbp2h_1 |
| L5 | lab | L5 lab: reference cell, student stub, grader | lab al_dfbbp2h_1 |
| L6 | lab | L6 lab: reference cell, student stub, grader | lab al_dicel2h_1 |
| L7 | lab | L7 lab: reference cell, student stub, grader | lab al_dicedff2h_1 |
| L8 | lab | L8 lab: reference cell, student stub, grader | lab al_dmdff2h_1 |
| L9 | lab | L9 lab: reference cell, student stub, grader | lab al_tmrdff2h_1 |
| fault-lvs-size | fault | one device's W or L just past the netgen setup's tolerance: LVS alone fails, on every cell | tests/test_lvs_faults.py::test_size_at_the_tolerance_edge |
| fault-lvs-ports | fault | two ports swapped in the schematic's .subckt line: LVS alone fails, on every cell | tests/test_lvs_faults.py::test_ports_swapped_fail |
| fault-spacing | fault | a spacing cut below the rule: DRC fails, on every cell | tests/test_damage.py::test_spacing_below_rule_fails_both_drcs, tests/test_damage_flop.py::test_flop_spacing_cut |
| fault-contact | fault | the only contact of a node removed: the checks fail, on every cell | tests/test_damage.py::test_only_contact_of_input_c_removed_fails_lvs, tests/test_damage_flop.py::test_l3_only_contact_of_reset_removed, tests/test_damage_flop.py::test_l5_only_contact_of_set_removed |
| fault-swap-cut | fault | two inputs of an asymmetric cell swapped, or an inner node cut: the checks fail, on every cell | tests/test_damage.py::test_inner_node_cut_fails_lvs, tests/test_damage_flop.py::test_l3_clk_and_d_labels_swapped, tests/test_damage_flop.py::test_l3_master_feedback_cut, tests/test_damage_flop.py::test_l5_slave_sn_bridge_cut |
| fault-lef-pin | fault | a LEF pin moved off its shape: the checks fail, on every cell | tests/test_damage.py::test_lef_pin_moved_off_its_shape_fails, tests/test_damage_flop.py::test_flop_pin_moved |
| fault-liberty-delay | fault | a Liberty delay halved: the checks fail, on every cell | tests/test_liberty.py::test_halved_delay_fails, tests/test_seqlib.py::test_damage_fails_freshness, tests/test_xcheck_seq.py::test_damage_fails |
| fault-set-reset-swap | fault | SET_B and RESET_B swapped on al_dfbbp2h_1: the checks fail | tests/test_damage_flop.py::test_l5_set_and_reset_labels_swapped |
| fault-voter-contact | fault | one voter input contact removed: the checks fail | tests/test_damage.py::test_one_voter_input_contact_removed_fails_lvs, tests/test_grade.py::test_voter_input_contact_removed_fails |
| fault-strike-plain | fault | at the test charge (10x the plain flop's worst Qcrit) the plain flop flips | tests/test_strike.py::test_flips_at_test_charge_holds_at_a_tenth |
| fault-strike-hold | fault | at the test charge the TMR and DICE-DICE cells hold on every single-node strike in hold | tests/test_strike_hard.py::test_hardened_cells_hold_at_test_charge |
| fault-dice-cut | fault | one DICE cross-coupling gate cut: the checks fail | tests/test_strike_hard.py::test_dice_cross_coupling_cut_caught |
| block-counter | block | the block: an 8-bit counter with TMR state and a DICE reset register, routed with the kit's cells | block/src/al_counter8.v |
| corner-tt | corner | Liberty at tt, 1.80 V, 25 C, of every cell | views/{cell}/{cell}__tt_025C_1v80.lib |
| corner-ss | corner | Liberty at ss, 1.60 V, 100 C, of every cell | views/{cell}/{cell}__ss_100C_1v60.lib |
| corner-ff | corner | Liberty at ff, 1.95 V, -40 C, of every cell | views/{cell}/{cell}__ff_n40C_1v95.lib |
| release-dmtspc | release | DM-TSPC lab, dynamic nodes without keepers | tests/test_tspc.py::test_dm_tspc_lab |
| release-ccdmtspc | release | CCDM-TSPC lab, dynamic nodes without keepers | tests/test_tspc.py::test_ccdm_tspc_lab |
| release-fmin | release | the TSPC labs' minimum-clock-frequency test | tests/test_tspc.py::test_min_clock_frequency |
| release-strike-margin | release | the TSPC labs' strike-margin test | tests/test_tspc.py::test_strike_margin |
| release-make-corners | release | a make target that sweeps all corners | make:corners |
