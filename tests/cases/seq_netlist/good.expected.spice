* small at gate level
* Written by flow/seq_netlist.tcl from good.v: 3 cells
.subckt small_wrap VDD GND EN CLK OUT
* input buffers
Xbuffer_en EN GND GND VDD VDD n_en lib__buf
Xbuffer_clk n_en CLK GND GND VDD VDD n_clk lib__and2
* output buffers
Xbuffer_out n_out GND GND VDD VDD OUT lib__buf
* logic
Xfirst n_clk VDD n_en GND GND VDD VDD n_state_1 lib__dff
Xsecond n_clk n_state_1 n_en GND GND VDD VDD n_state_0 lib__dff
Xadder_cell n_state_1 n_state_0 GND GND VDD VDD n_out n_adder_cell_SUM lib__half_adder
.ends small_wrap
