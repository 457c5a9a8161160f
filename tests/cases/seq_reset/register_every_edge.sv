// Reset test case: the code taken on every edge after bias_en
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

  assign amp_en  = 1'b0;
  assign pass_en = 1'b0;
  assign pgood   = 1'b0;

  always_ff @(posedge clk or negedge en)
    if (!en) {bias_en, ref_en, ref_trim} <= '0;
    else begin
      bias_en <= 1'b1;
      if (bias_en) {ref_en, ref_trim} <= {ref_sel, trim};
    end

endmodule
