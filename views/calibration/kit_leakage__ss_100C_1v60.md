# The kit's leakage at ss_100C_1v60 against its own netlists

- Command: `python3 -m alder calibrate --leakage ss_100C_1v60`
- Date: 2026-12-17
- Corner: ss_100C_1v60 (.lib ss, 1.6 V, 100.0 C)
- Method: our leakage deck (alder.char.leakage: every state of the kit's leakage `when`s for a flop, every input vector for a combinational cell; the supply current read twice in a long transient) on the kit cell's schematic netlist (libs.ref spice, copied at run time) and on its layout extracted (R+C, our recipe); cell_leakage_power = the mean over the states.
- Kit Liberty: sky130_fd_sc_hd__ss_100C_1v60.lib

| our cell | kit twin | kit Liberty (nW) | kit schematic netlist (nW) | kit layout extracted (nW) | ours, committed (nW) |
|---|---|---|---|---|---|
| al_dfbbp2h_1 | sky130_fd_sc_hd__dfbbp_1 | 21.8809 | 0.0173 (0.0107 .. 0.0324) | 0.0418 (0.0336 .. 0.0547) | 0.0322 |
| al_dfrbp2h_1 | sky130_fd_sc_hd__dfrbp_1 | 21.5214 | 0.0140 (0.0107 .. 0.0173) | 0.0334 (0.0307 .. 0.0376) | 0.0299 |
| al_maj3_1 | sky130_fd_sc_hd__maj3_1 | 3.6740 | 0.0042 (0.0013 .. 0.0077) | 0.0103 (0.0072 .. 0.0129) | 0.0098 |
