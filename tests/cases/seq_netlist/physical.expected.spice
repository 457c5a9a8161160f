* small at gate level
* Written by flow/seq_netlist.tcl from physical.v: 4 cells
* 3 fill and tap cells, which hold no device, are left out
.subckt small_wrap VDD GND EN CLK OUT
* input buffers
Xbuffer_en EN GND GND VDD VDD n_en lib__buf
Xbuffer_clk n_en CLK GND GND VDD VDD n_clk lib__and2
* output buffers
Xbuffer_out n_out GND GND VDD VDD OUT lib__buf
* logic
Xflop n_clk VDD n_en GND GND VDD VDD n_state lib__dff
Xdecap_first GND GND VDD VDD lib__decap
Xdrive n_state GND GND VDD VDD n_out lib__buf
Xdecap_second GND GND VDD VDD lib__decap
.ends small_wrap
