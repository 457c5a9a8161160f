/* Netlist writer test: a supply pin on a signal must stop the run */
module small(clk, en, out);
  input clk;
  input en;
  output out;
  lib__dff first (.CLK(clk), .D(1'b1), .RESET_B(en), .VPWR(en), .Q(out));
endmodule
