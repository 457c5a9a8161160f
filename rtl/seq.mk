# Sequencer build rules
# Included by the top Makefile, which runs from the project root.

SEQ_BUILD   := build/seq
SEQ_RTL     := rtl/ldo_seq.sv
SEQ_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIBRARY := $(SEQ_CELLS)/spice/sky130_fd_sc_hd.spice
SEQ_LIBERTY := $(SEQ_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Port cells of the gate-level subcircuit, the same as in the d_cosim view
# CLK enters through an AND with the buffered EN, so no cell switches from
# VIN in sleep.
SEQ_BUFFERS := \
	-input  'EN en sky130_fd_sc_hd__buf_2' \
	-input  'CLK clk sky130_fd_sc_hd__and2_1 A=en' \
	-output 'BIAS_EN bias_en sky130_fd_sc_hd__buf_2' \
	-output 'AMP_EN amp_en sky130_fd_sc_hd__buf_2' \
	-output 'PASS_EN pass_en sky130_fd_sc_hd__buf_2' \
	-output 'PGOOD pgood sky130_fd_sc_hd__buf_2'

.PHONY: seq test-seq-netlist

seq: $(SEQ_BUILD)/ldo_seq.vvp $(SEQ_BUILD)/ldo_seq_gl.spice

# Compile the d_cosim view for Icarus
$(SEQ_BUILD)/ldo_seq.vvp: rtl/ldo_seq_cosim.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s ldo_seq_cosim -o $@ rtl/ldo_seq_cosim.sv $(SEQ_RTL)

# Synthesise to kit cells
$(SEQ_BUILD)/ldo_seq_gl.v: $(SEQ_RTL) flow/seq_synth.tcl $(SEQ_LIBERTY)
	@mkdir -p $(@D)
	TMPDIR=/tmp SEQ_LIBERTY=$(SEQ_LIBERTY) yosys -q -l $(SEQ_BUILD)/yosys.log -c flow/seq_synth.tcl

# Write the gate-level subcircuit
$(SEQ_BUILD)/ldo_seq_gl.spice: $(SEQ_BUILD)/ldo_seq_gl.v flow/seq_netlist.tcl rtl/seq.mk
	tclsh flow/seq_netlist.tcl -verilog $< -library $(SEQ_LIBRARY) \
		-module ldo_seq -subckt ldo_seq_wrap -power VIN -ground VSS \
		$(SEQ_BUFFERS) -o $@

# Test the netlist writer on its own small cases
test-seq-netlist:
	tclsh tests/seq_netlist_test.tcl
