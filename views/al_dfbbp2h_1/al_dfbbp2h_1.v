// al_dfbbp2h_1: positive-edge D flip-flop with asynchronous active-low
// SET_B and RESET_B, outputs Q and Q_N.  Behavioural model in the kit's
// conventions: supply ports only under `USE_POWER_PINS`.  SET_B low forces
// Q = 1 and RESET_B low forces Q = 0 whatever CLK does; with both low, set
// wins (Q = 1, Q_N = 0: the kit dfbbp's clear_preset_var1 H, var2 L).
// Releasing SET_B while RESET_B is still low hands the flop to the reset
// (Q falls): the second always block below, which synthesis (and alder.seq,
// through yosys) leaves out, makes the simulation model level-sensitive on
// that release as the circuit is.  `make verilog` writes
// views/al_dfbbp2h_1/al_dfbbp2h_1.v with the specify block from the Liberty.
`timescale 1ns/1ps
module al_dfbbp2h_1 (
    input  CLK,
    input  D,
    input  SET_B,
    input  RESET_B,
`ifdef USE_POWER_PINS
    /* verilator lint_off UNUSEDSIGNAL */
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
    /* verilator lint_on UNUSEDSIGNAL */
`endif
    output Q,
    output Q_N
);
    reg q;
    always @(posedge CLK or negedge SET_B or negedge RESET_B)
        if (!SET_B)        q <= 1'b1;
        else if (!RESET_B) q <= 1'b0;
        else               q <= D;
`ifndef SYNTHESIS
    always @(posedge SET_B)
        if (!RESET_B) q <= 1'b0;
`endif
    assign Q   = q;
    assign Q_N = ~q;
    // From al_dfbbp2h_1__tt_025C_1v80.lib: path delays (ns) at the kit's mid slew and mid load of
    // each output's tables (middle index of each axis); timing checks at the middle
    // index of their own tables.  iverilog -gspecify applies the path delays only.
    specify
        (posedge CLK => (Q +: D)) = (0.506, 0.489);
        (posedge CLK => (Q_N -: D)) = (0.591, 0.504);
        (negedge RESET_B => (Q +: RESET_B)) = (0.369);
        (negedge RESET_B => (Q_N -: RESET_B)) = (0.466);
        (negedge SET_B => (Q -: SET_B)) = (0.372);
        (posedge SET_B => (Q -: SET_B)) = (0.138);
        (negedge SET_B => (Q_N +: SET_B)) = (0.292);
        (posedge SET_B => (Q_N +: SET_B)) = (0.239);
        $setuphold(posedge CLK, posedge D, 0.107, -0.075);
        $setuphold(posedge CLK, negedge D, 0.271, -0.142);
        $recrem(posedge RESET_B, posedge CLK, -0.295, 0.560);
        $recrem(posedge SET_B, posedge CLK, -0.125, 0.175);
        $setuphold(posedge SET_B, posedge RESET_B, 0.157, 0.043);
        $setuphold(posedge RESET_B, posedge SET_B, 0.043, 0.157);
        $width(posedge CLK, 0.833);
        $width(negedge CLK, 0.833);
        $width(negedge RESET_B, 0.833);
        $width(negedge SET_B, 0.833);
    endspecify
endmodule
