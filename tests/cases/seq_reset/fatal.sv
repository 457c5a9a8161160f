// Reset test case: the simulation stops with an error
`timescale 1ns / 1ps

module ldo_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       ref_sel,
    input  logic [5:0] trim,
    output logic       bias_en,
    output logic       amp_en,
    output logic       pass_en,
    output logic       pgood,
    output logic       ref_en,
    output logic [5:0] ref_trim
);

  assign {bias_en, amp_en, pass_en, pgood, ref_en, ref_trim} = '0;
  initial #10 $fatal(1, "case stops here");

endmodule
