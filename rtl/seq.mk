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
# flow/ldo_seq_wrap.v adds the port cells, the same as in the d_cosim view.
$(SEQ_BUILD)/ldo_seq_gl.spice: $(SEQ_ROUTED) flow/ldo_seq_wrap.v flow/seq_netlist.tcl rtl/seq.mk
	@mkdir -p $(@D)
	tclsh flow/seq_netlist.tcl -verilog $< -wrapper flow/ldo_seq_wrap.v -library $(SEQ_LIBRARY) \
		-top ldo_seq_wrap -power VIN -ground VSS -o $@

# Test the scripts on their own small cases
test-seq-netlist:
	tclsh tests/seq_netlist_test.tcl

test-seq-reset:
	tclsh tests/seq_reset_test.tcl

test-seq-flow:
	tclsh tests/seq_flow_test.tcl
