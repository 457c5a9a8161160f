/* Netlist writer test: an unconnected input pin must stop the run */
module small(clk, en, out);
  input clk;
  input en;
  output out;
  lib__dff first (.CLK(clk), .RESET_B(en), .Q(out));
endmodule
