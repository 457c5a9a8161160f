// Sequencer with its port cells
// CLK enters through an AND with the buffered EN, so that no cell switches
// from VIN in sleep. EN is on pin A, as in the d_cosim view. Internal nets
// keep names apart from the ports' in any case, because SPICE ignores case.
module ldo_seq_wrap (VIN, VSS, EN, CLK, BIAS_EN, AMP_EN, PASS_EN, PGOOD);
  inout VIN;
  inout VSS;
  input EN;
  input CLK;
  output BIAS_EN;
  output AMP_EN;
  output PASS_EN;
  output PGOOD;

  wire en_buffered;
  wire clk_buffered;
  wire bias_logic;
  wire amp_logic;
  wire pass_logic;
  wire pgood_logic;

  // input cells
  sky130_fd_sc_hd__buf_2 buffer_en (.A(EN), .X(en_buffered));
  sky130_fd_sc_hd__and2_1 buffer_clk (.A(en_buffered), .B(CLK), .X(clk_buffered));

  ldo_seq sequencer (
    .en(en_buffered),
    .clk(clk_buffered),
    .bias_en(bias_logic),
    .amp_en(amp_logic),
    .pass_en(pass_logic),
    .pgood(pgood_logic)
  );

  // output cells
  sky130_fd_sc_hd__buf_2 buffer_bias_en (.A(bias_logic), .X(BIAS_EN));
  sky130_fd_sc_hd__buf_2 buffer_amp_en (.A(amp_logic), .X(AMP_EN));
  sky130_fd_sc_hd__buf_2 buffer_pass_en (.A(pass_logic), .X(PASS_EN));
  sky130_fd_sc_hd__buf_2 buffer_pgood (.A(pgood_logic), .X(PGOOD));
endmodule
