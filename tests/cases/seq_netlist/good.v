/* Netlist writer test: a known answer */
module small(clk, en, out);
  input clk;
  wire clk;
  input en;
  wire en;
  output out;
  wire out;
  wire [1:0] state;
  wire \carry.q ;
  // pins listed out of the library's order
  lib__dff first (
    .Q(state[1]),
    .RESET_B(en),
    .D(1'b1),
    .CLK(clk)
  );
  lib__dff second (.D(state[1]), .CLK(clk), .RESET_B(en), .Q(state[0]));
  // SUM left out, as OpenROAD writes an unused output
  lib__half_adder \adder.cell  (
    .B(state[0]),
    .A(state[1]),
    .COUT(\carry.q )
  );
  assign out = \carry.q ;
endmodule
