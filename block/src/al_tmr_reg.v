// al_tmr_reg: an 8-bit register kept three times (triple modular redundancy),
// voted bit by bit, and a shadow copy of the voted value with its own
// asynchronous preset and clear.  Every register bit is a hand-instanced flop
// of ours on double-height rows: the TMR copies al_dfrbp2h_1 (asynchronous
// active-low reset; 3 x 8), the shadow al_dfbbp2h_1 (active-low SET_B and
// RESET_B, set wins; 8); every voter is a hand-instanced al_maj3_1.
// Synthesis never picks our cells (all are in DONT_USE_CELLS); it only builds
// the next-state multiplexers.  The shadow's controls come straight from the
// ports pre_n and clr_n (no tie cells).
module al_tmr_reg (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       en,
  input  wire [7:0] d,
  input  wire       pre_n,
  input  wire       clr_n,
  output wire [7:0] q,
  output wire [7:0] p
);
  wire [7:0] r0, r1, r2;

  // Each copy reloads from the voted value when not enabled, so a single
  // upset copy is repaired on the next clock (scrubbing).
  wire [7:0] n0 = en ? d : q;
  wire [7:0] n1 = en ? d : q;
  wire [7:0] n2 = en ? d : q;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : vote
      al_dfrbp2h_1 u_r0 (.CLK(clk), .D(n0[i]), .RESET_B(rst_n), .Q(r0[i]), .Q_N());
      al_dfrbp2h_1 u_r1 (.CLK(clk), .D(n1[i]), .RESET_B(rst_n), .Q(r1[i]), .Q_N());
      al_dfrbp2h_1 u_r2 (.CLK(clk), .D(n2[i]), .RESET_B(rst_n), .Q(r2[i]), .Q_N());
      al_maj3_1 u_maj (.A(r0[i]), .B(r1[i]), .C(r2[i]), .Y(q[i]));
    end
    // The voted value one clock later; pre_n low forces p to ones, clr_n low
    // to zeros (both low: ones).
    for (i = 0; i < 8; i = i + 1) begin : shadow
      al_dfbbp2h_1 u_p (.CLK(clk), .D(q[i]), .SET_B(pre_n), .RESET_B(clr_n), .Q(p[i]), .Q_N());
    end
  endgenerate
endmodule
