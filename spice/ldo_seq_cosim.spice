* Sequencer, d_cosim view
.subckt ldo_seq_wrap VIN VSS EN CLK REF_SEL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ BIAS_EN AMP_EN PASS_EN PGOOD REF_EN REF_TRIM5 REF_TRIM4 REF_TRIM3 REF_TRIM2 REF_TRIM1 REF_TRIM0

* input cells
* CLK enters through an AND with EN, so nothing switches from VIN in sleep:
* a buffer here would draw its crowbar current on every 10 ns clock edge.
* EN is on pin A, whose NMOS sits next to the output; CLK on pin B then only
* swings a node that is tied to ground. REF_SEL and TRIM take the same cell.
Xbuffer_en EN VSS VSS VIN VIN en_buffered sky130_fd_sc_hd__buf_2
Xbuffer_clk en_buffered CLK VSS VSS VIN VIN clk_buffered sky130_fd_sc_hd__and2_1
Xbuffer_ref_sel en_buffered REF_SEL VSS VSS VIN VIN select_gated sky130_fd_sc_hd__and2_1
Xbuffer_trim5 en_buffered TRIM5 VSS VSS VIN VIN code_gated5 sky130_fd_sc_hd__and2_1
Xbuffer_trim4 en_buffered TRIM4 VSS VSS VIN VIN code_gated4 sky130_fd_sc_hd__and2_1
Xbuffer_trim3 en_buffered TRIM3 VSS VSS VIN VIN code_gated3 sky130_fd_sc_hd__and2_1
Xbuffer_trim2 en_buffered TRIM2 VSS VSS VIN VIN code_gated2 sky130_fd_sc_hd__and2_1
Xbuffer_trim1 en_buffered TRIM1 VSS VSS VIN VIN code_gated1 sky130_fd_sc_hd__and2_1
Xbuffer_trim0 en_buffered TRIM0 VSS VSS VIN VIN code_gated0 sky130_fd_sc_hd__and2_1

* input bridge
* One threshold at half supply: a band between in_low and in_high would give
* the logic an unknown clock, and 0 -> x -> 1 is two rising edges in Verilog.
Ainputs [en_buffered clk_buffered select_gated code_gated5 code_gated4 code_gated3
+ code_gated2 code_gated1 code_gated0]
+ [en_digital clk_digital select_digital code_digital5 code_digital4 code_digital3
+ code_digital2 code_digital1 code_digital0] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p

* logic
* Vectors run most significant bit first: [en clk ref_sel trim5 .. trim0] and
* [ref_en ref_trim5 .. ref_trim0 pgood pass_en amp_en bias_en], as in
* rtl/ldo_seq_cosim.sv. delay: clock to output of the kit's dfrtp_1 at tt.
Alogic [en_digital clk_digital select_digital code_digital5 code_digital4 code_digital3
+ code_digital2 code_digital1 code_digital0]
+ [reference_digital trim_digital5 trim_digital4 trim_digital3 trim_digital2 trim_digital1
+ trim_digital0 pgood_digital pass_digital amp_digital bias_digital] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/ldo_seq.vvp"]
+ delay=300p

* output bridge
* Edges of a dfrtp_1 output into one buffer input.
Aoutputs [reference_digital trim_digital5 trim_digital4 trim_digital3 trim_digital2
+ trim_digital1 trim_digital0 pgood_digital pass_digital amp_digital bias_digital]
+ [reference_logic code_logic5 code_logic4 code_logic3 code_logic2 code_logic1 code_logic0
+ pgood_logic pass_logic amp_logic bias_logic] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p

* output cells
Xbuffer_bias_en bias_logic VSS VSS VIN VIN BIAS_EN sky130_fd_sc_hd__buf_2
Xbuffer_amp_en amp_logic VSS VSS VIN VIN AMP_EN sky130_fd_sc_hd__buf_2
Xbuffer_pass_en pass_logic VSS VSS VIN VIN PASS_EN sky130_fd_sc_hd__buf_2
Xbuffer_pgood pgood_logic VSS VSS VIN VIN PGOOD sky130_fd_sc_hd__buf_2
Xbuffer_ref_en reference_logic VSS VSS VIN VIN REF_EN sky130_fd_sc_hd__buf_2
Xbuffer_ref_trim5 code_logic5 VSS VSS VIN VIN REF_TRIM5 sky130_fd_sc_hd__buf_2
Xbuffer_ref_trim4 code_logic4 VSS VSS VIN VIN REF_TRIM4 sky130_fd_sc_hd__buf_2
Xbuffer_ref_trim3 code_logic3 VSS VSS VIN VIN REF_TRIM3 sky130_fd_sc_hd__buf_2
Xbuffer_ref_trim2 code_logic2 VSS VSS VIN VIN REF_TRIM2 sky130_fd_sc_hd__buf_2
Xbuffer_ref_trim1 code_logic1 VSS VSS VIN VIN REF_TRIM1 sky130_fd_sc_hd__buf_2
Xbuffer_ref_trim0 code_logic0 VSS VSS VIN VIN REF_TRIM0 sky130_fd_sc_hd__buf_2

.ends ldo_seq_wrap
