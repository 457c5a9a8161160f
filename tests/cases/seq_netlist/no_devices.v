/* Netlist writer test: a logic cell with no devices must stop the run */
module small(clk, en, out);
  input clk;
  input en;
  output out;
  wire state;
  lib__dff flop (.CLK(clk), .D(1'b1), .RESET_B(en), .Q(state));
  lib__empty drive (.A(state), .X(out));
endmodule
