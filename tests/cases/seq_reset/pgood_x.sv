// Reset test case: pgood always X
`timescale 1ns / 1ps

module ldo_seq (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic amp_en,
    output logic pass_en,
    output logic pgood
);

  assign bias_en = 1'b0;
  assign amp_en  = 1'b0;
  assign pass_en = 1'b0;
  assign pgood   = 1'bx;

endmodule
