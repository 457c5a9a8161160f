/* Netlist writer test: an output connected to nothing must stop the run */
module small(clk, en, out);
  input clk;
  input en;
  output out;
  wire state;
  lib__dff first (.CLK(clk), .D(1'b1), .RESET_B(en), .Q(state));
  // write_spice puts an empty connection on the ground rail
  lib__half_adder adder (.A(state), .B(en), .SUM(), .COUT(out));
endmodule
