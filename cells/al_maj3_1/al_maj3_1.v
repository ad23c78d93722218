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
endmodule
