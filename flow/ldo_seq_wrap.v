// Sequencer with its port cells
// CLK, REF_SEL and TRIM enter through an AND with the buffered EN, so that no
// cell switches from VIN in sleep, whatever those pins do. EN is on pin A, as
// in the d_cosim view. Internal nets keep names apart from the ports' in any
// case, because SPICE ignores case.
module ldo_seq_wrap (VIN, VSS, EN, CLK, REF_SEL, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0,
                     BIAS_EN, AMP_EN, PASS_EN, PGOOD,
                     REF_EN, REF_TRIM5, REF_TRIM4, REF_TRIM3, REF_TRIM2, REF_TRIM1, REF_TRIM0);
  inout VIN;
  inout VSS;
  input EN;
  input CLK;
  input REF_SEL;
  input TRIM5;
  input TRIM4;
  input TRIM3;
  input TRIM2;
  input TRIM1;
  input TRIM0;
  output BIAS_EN;
  output AMP_EN;
  output PASS_EN;
  output PGOOD;
  output REF_EN;
  output REF_TRIM5;
  output REF_TRIM4;
  output REF_TRIM3;
  output REF_TRIM2;
  output REF_TRIM1;
  output REF_TRIM0;

  wire en_buffered;
  wire clk_buffered;
  wire select_gated;
  wire [5:0] code_gated;
  wire bias_logic;
  wire amp_logic;
  wire pass_logic;
  wire pgood_logic;
  wire reference_logic;
  wire [5:0] code_logic;

  // input cells
  sky130_fd_sc_hd__buf_2 buffer_en (.A(EN), .X(en_buffered));
  sky130_fd_sc_hd__and2_1 buffer_clk (.A(en_buffered), .B(CLK), .X(clk_buffered));
  sky130_fd_sc_hd__and2_1 buffer_ref_sel (.A(en_buffered), .B(REF_SEL), .X(select_gated));
  sky130_fd_sc_hd__and2_1 buffer_trim5 (.A(en_buffered), .B(TRIM5), .X(code_gated[5]));
  sky130_fd_sc_hd__and2_1 buffer_trim4 (.A(en_buffered), .B(TRIM4), .X(code_gated[4]));
  sky130_fd_sc_hd__and2_1 buffer_trim3 (.A(en_buffered), .B(TRIM3), .X(code_gated[3]));
  sky130_fd_sc_hd__and2_1 buffer_trim2 (.A(en_buffered), .B(TRIM2), .X(code_gated[2]));
  sky130_fd_sc_hd__and2_1 buffer_trim1 (.A(en_buffered), .B(TRIM1), .X(code_gated[1]));
  sky130_fd_sc_hd__and2_1 buffer_trim0 (.A(en_buffered), .B(TRIM0), .X(code_gated[0]));

  ldo_seq sequencer (
    .en(en_buffered),
    .clk(clk_buffered),
    .ref_sel(select_gated),
    .trim(code_gated),
    .bias_en(bias_logic),
    .amp_en(amp_logic),
    .pass_en(pass_logic),
    .pgood(pgood_logic),
    .ref_en(reference_logic),
    .ref_trim(code_logic)
  );

  // output cells
  sky130_fd_sc_hd__buf_2 buffer_bias_en (.A(bias_logic), .X(BIAS_EN));
  sky130_fd_sc_hd__buf_2 buffer_amp_en (.A(amp_logic), .X(AMP_EN));
  sky130_fd_sc_hd__buf_2 buffer_pass_en (.A(pass_logic), .X(PASS_EN));
  sky130_fd_sc_hd__buf_2 buffer_pgood (.A(pgood_logic), .X(PGOOD));
  sky130_fd_sc_hd__buf_2 buffer_ref_en (.A(reference_logic), .X(REF_EN));
  sky130_fd_sc_hd__buf_2 buffer_ref_trim5 (.A(code_logic[5]), .X(REF_TRIM5));
  sky130_fd_sc_hd__buf_2 buffer_ref_trim4 (.A(code_logic[4]), .X(REF_TRIM4));
  sky130_fd_sc_hd__buf_2 buffer_ref_trim3 (.A(code_logic[3]), .X(REF_TRIM3));
  sky130_fd_sc_hd__buf_2 buffer_ref_trim2 (.A(code_logic[2]), .X(REF_TRIM2));
  sky130_fd_sc_hd__buf_2 buffer_ref_trim1 (.A(code_logic[1]), .X(REF_TRIM1));
  sky130_fd_sc_hd__buf_2 buffer_ref_trim0 (.A(code_logic[0]), .X(REF_TRIM0));
endmodule
