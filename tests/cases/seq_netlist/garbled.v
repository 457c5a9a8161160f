/* Netlist writer test: a cut-off instance must stop the run */
module small(clk, en, out);
  input clk;
  input en;
  output out;
  wire [1:0] state;
  lib__dff first (
    .Q(state[1]),
    .RESET_B(en
    .D(1'b1),
