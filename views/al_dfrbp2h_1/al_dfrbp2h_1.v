// al_dfrbp2h_1: positive-edge D flip-flop with asynchronous active-low reset,
// outputs Q and Q_N.  Behavioural model in the kit's conventions: supply
// ports only under `USE_POWER_PINS` (iverilog and Verilator read it either
// way).  RESET_B low forces Q = 0 whatever CLK does; a rising CLK edge while
// RESET_B is low leaves Q = 0.  `make verilog` writes views/al_dfrbp2h_1/
// al_dfrbp2h_1.v with the specify block whose values come from the Liberty.
`timescale 1ns/1ps
module al_dfrbp2h_1 (
    input  CLK,
    input  D,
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
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) q <= 1'b0;
        else          q <= D;
    assign Q   = q;
    assign Q_N = ~q;
    // From al_dfrbp2h_1__tt_025C_1v80.lib: path delays (ns) at the kit's mid slew and mid load of
    // each output's tables (middle index of each axis); timing checks at the middle
    // index of their own tables.  iverilog -gspecify applies the path delays only.
    specify
        (posedge CLK => (Q +: D)) = (0.448, 0.487);
        (posedge CLK => (Q_N -: D)) = (0.597, 0.451);
        (negedge RESET_B => (Q +: RESET_B)) = (0.311);
        (negedge RESET_B => (Q_N -: RESET_B)) = (0.419);
        $setuphold(posedge CLK, posedge D, 0.103, -0.072);
        $setuphold(posedge CLK, negedge D, 0.234, -0.130);
        $recrem(posedge RESET_B, posedge CLK, -0.266, 0.545);
        $width(posedge CLK, 0.833);
        $width(negedge CLK, 0.833);
        $width(negedge RESET_B, 0.833);
    endspecify
endmodule
