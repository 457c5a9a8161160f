// Wrapper of the netlist writer test, with an input, a clock and an output cell
module small_wrap (VDD, GND, EN, CLK, OUT);
  inout VDD;
  inout GND;
  input EN;
  input CLK;
  output OUT;
  wire en_buffered;
  wire clk_buffered;
  wire out_logic;
  lib__buf buffer_en (.A(EN), .X(en_buffered));
  lib__and2 buffer_clk (.A(en_buffered), .B(CLK), .X(clk_buffered));
  small logic_cells (.en(en_buffered), .clk(clk_buffered), .out(out_logic));
  lib__buf buffer_out (.A(out_logic), .X(OUT));
endmodule
