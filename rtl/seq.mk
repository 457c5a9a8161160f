# Sequencer build rules
# Included by the top Makefile, which runs from the project root.

SEQ_BUILD   := build/seq
SEQ_RTL     := rtl/ldo_seq.sv
SEQ_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIBRARY := $(SEQ_CELLS)/spice/sky130_fd_sc_hd.spice

# Place and route by the kit's OpenROAD flow
SEQ_FLOW    := build/seq_flow
SEQ_ROUTED  := $(SEQ_FLOW)/results/sky130hd/ldo_seq/base/6_final.v
SEQ_FLOW_INPUTS := $(SEQ_RTL) flow/config.mk flow/ldo_seq.sdc flow/seq_flow.tcl flow/seq_final.tcl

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

.PHONY: seq seq-flow test-seq-netlist test-seq-reset test-seq-flow

seq: $(SEQ_BUILD)/ldo_seq.vvp $(SEQ_BUILD)/ldo_seq_gl.spice

# Compile the d_cosim view for Icarus
$(SEQ_BUILD)/ldo_seq.vvp: rtl/ldo_seq_cosim.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s ldo_seq_cosim -o $@ rtl/ldo_seq_cosim.sv $(SEQ_RTL)

# Route the sequencer, from synthesis to the final report
seq-flow: $(SEQ_ROUTED)

$(SEQ_ROUTED): $(SEQ_FLOW_INPUTS)
	tclsh flow/seq_flow.tcl $(SEQ_FLOW)

# Write the gate-level subcircuit from the routed netlist
$(SEQ_BUILD)/ldo_seq_gl.spice: $(SEQ_ROUTED) flow/seq_netlist.tcl rtl/seq.mk
	@mkdir -p $(@D)
	tclsh flow/seq_netlist.tcl -verilog $< -library $(SEQ_LIBRARY) \
		-module ldo_seq -subckt ldo_seq_wrap -power VIN -ground VSS \
		$(SEQ_BUFFERS) -o $@

# Test the scripts on their own small cases
test-seq-netlist:
	tclsh tests/seq_netlist_test.tcl

test-seq-reset:
	tclsh tests/seq_reset_test.tcl

test-seq-flow:
	tclsh tests/seq_flow_test.tcl
