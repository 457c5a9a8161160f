// Reset test case: ref_trim[2] always X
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

  // bias_en one edge after EN, the code on the edge after it
  logic taken;
  logic [5:0] held;
  always_ff @(posedge clk or negedge en)
    if (!en) {bias_en, taken, ref_en, held} <= '0;
    else begin
      bias_en <= 1'b1;
      taken   <= bias_en;
      if (bias_en && !taken) {ref_en, held} <= {ref_sel, trim};
    end

  assign ref_trim = {held[5:3], 1'bx, held[1:0]};

endmodule
