// Reset test case: the simulation stops with an error
`timescale 1ns / 1ps

module ldo_seq (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic amp_en,
    output logic pass_en,
    output logic pgood
);

  assign {bias_en, amp_en, pass_en, pgood} = 4'b0000;
  initial #10 $fatal(1, "case stops here");

endmodule
