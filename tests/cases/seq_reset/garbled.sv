// Reset test case: a syntax error
`timescale 1ns / 1ps

module ldo_seq (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic amp_en,
    output logic pass_en,
    output logic pgood
);

  assign bias_en = ;

endmodule
