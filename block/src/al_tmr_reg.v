// al_tmr_reg: an 8-bit register kept three times (triple modular redundancy),
// voted bit by bit by hand-instanced al_maj3_1 cells (the only instances of
// our cell; synthesis never picks it, it is in DONT_USE_CELLS).
// The three copies are kit flops with asynchronous reset, chosen by synthesis.
module al_tmr_reg (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       en,
  input  wire [7:0] d,
  output wire [7:0] q
);
  reg [7:0] r0, r1, r2;

  // Each copy reloads from the voted value when not enabled, so a single
  // upset copy is repaired on the next clock (scrubbing).
  // keep: the three copies are identical logic; without it yosys (opt_merge)
  // folds them into one register.  proc copies the attribute to the flops.
  (* keep *) always @(posedge clk or negedge rst_n)
    if (!rst_n) r0 <= 8'h00; else r0 <= en ? d : q;
  (* keep *) always @(posedge clk or negedge rst_n)
    if (!rst_n) r1 <= 8'h00; else r1 <= en ? d : q;
  (* keep *) always @(posedge clk or negedge rst_n)
    if (!rst_n) r2 <= 8'h00; else r2 <= en ? d : q;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : vote
      al_maj3_1 u_maj (.A(r0[i]), .B(r1[i]), .C(r2[i]), .Y(q[i]));
    end
  endgenerate
endmodule
