// al_tmr_reg: an 8-bit register kept three times (triple modular redundancy),
// voted bit by bit.  Every register bit is a hand-instanced al_dfrbp2h_1
// (our double-height flop with asynchronous active-low reset; 3 x 8), every
// voter a hand-instanced al_maj3_1.  Synthesis never picks either cell (both
// are in DONT_USE_CELLS); it only builds the next-state multiplexers.
module al_tmr_reg (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       en,
  input  wire [7:0] d,
  output wire [7:0] q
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
  endgenerate
endmodule
