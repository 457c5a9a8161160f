/* Netlist writer test: a cell missing from the library must stop the run */
module small(clk, en, out);
  input clk;
  input en;
  output out;
  lib__dff first (.CLK(clk), .D(1'b1), .RESET_B(en), .Q(out));
  lib__mux2 second (.A0(clk), .A1(en), .S(en), .X());
endmodule
