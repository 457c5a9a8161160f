/* Netlist writer test: fill, tap and decap cells beside the logic */
module small(clk, en, out);
  input clk;
  input en;
  output out;
  wire state;
  lib__tap tap_first ();
  lib__dff flop (.CLK(clk), .D(1'b1), .RESET_B(en), .Q(state));
  lib__fill fill_first ();
  lib__decap decap_first ();
  lib__buf drive (.A(state), .X(out));
  lib__fill fill_second ();
  lib__decap decap_second ();
endmodule
