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
endmodule
