// al_maj3_1: 3-input majority, Y = AB + BC + CA
// Behavioural model; `make verilog` writes views/al_maj3_1/al_maj3_1.v with the
// specify block whose delays come from the Liberty.
`timescale 1ns/1ps
module al_maj3_1 (
    input  A,
    input  B,
    input  C,
    output Y
);
    assign Y = (A & B) | (B & C) | (C & A);
    // Path delays (ns) from al_maj3_1__tt_025C_1v80.lib: cell_rise/cell_fall at the kit's mid slew
    // 0.122474 ns (index_1[3]) and mid load 0.00882184 pF (index_2[3]).
    specify
        (A => Y) = (0.216, 0.384);
        (B => Y) = (0.216, 0.392);
        (C => Y) = (0.214, 0.350);
    endspecify
endmodule
