/* Netlist writer test: two nets that differ only in case must stop the run */
module small(clk, en, out);
  input clk;
  input en;
  output out;
  wire Mid;
  wire mid;
  lib__dff first (.CLK(clk), .D(1'b1), .RESET_B(en), .Q(Mid));
  lib__dff second (.CLK(clk), .D(Mid), .RESET_B(en), .Q(mid));
  lib__dff third (.CLK(clk), .D(mid), .RESET_B(en), .Q(out));
endmodule
