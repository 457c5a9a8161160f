* Sequencer, d_cosim view
.subckt ldo_seq_wrap VIN VSS EN CLK BIAS_EN AMP_EN PASS_EN PGOOD

* input cells
* CLK enters through an AND with EN, so nothing switches from VIN in sleep:
* a buffer here would draw its crowbar current on every 10 ns clock edge.
* EN is on pin A, whose NMOS sits next to the output; CLK on pin B then only
* swings a node that is tied to ground.
Xbuffer_en EN VSS VSS VIN VIN en_buffered sky130_fd_sc_hd__buf_2
Xbuffer_clk en_buffered CLK VSS VSS VIN VIN clk_buffered sky130_fd_sc_hd__and2_1

* input bridge
* One threshold at half supply: a band between in_low and in_high would give
* the logic an unknown clock, and 0 -> x -> 1 is two rising edges in Verilog.
Ainputs [en_buffered clk_buffered] [en_digital clk_digital] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p

* logic
* Vectors run most significant bit first: [en clk] and
* [pgood pass_en amp_en bias_en], as in rtl/ldo_seq_cosim.sv.
* delay: clock to output of the kit's dfrtp_1 at tt.
Alogic [en_digital clk_digital] [pgood_digital pass_digital amp_digital bias_digital] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/ldo_seq.vvp"]
+ delay=300p

* output bridge
* Edges of a dfrtp_1 output into one buffer input.
Aoutputs [pgood_digital pass_digital amp_digital bias_digital]
+ [pgood_logic pass_logic amp_logic bias_logic] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p

* output cells
Xbuffer_bias_en bias_logic VSS VSS VIN VIN BIAS_EN sky130_fd_sc_hd__buf_2
Xbuffer_amp_en amp_logic VSS VSS VIN VIN AMP_EN sky130_fd_sc_hd__buf_2
Xbuffer_pass_en pass_logic VSS VSS VIN VIN PASS_EN sky130_fd_sc_hd__buf_2
Xbuffer_pgood pgood_logic VSS VSS VIN VIN PGOOD sky130_fd_sc_hd__buf_2

.ends ldo_seq_wrap
