# Sequencer synthesis
# Run from the project root: yosys -c flow/seq_synth.tcl
# SEQ_LIBERTY may name the Liberty file; the kit's tt library by default.
yosys -import

if {[info exists ::env(SEQ_LIBERTY)]} {
    set liberty $::env(SEQ_LIBERTY)
} else {
    set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
}
set output build/seq/ldo_seq_gl.v

# Read the kit cells as black boxes and the RTL
read_liberty -lib $liberty
read_verilog -sv -DSYNTHESIS rtl/ldo_seq.sv

# Map to kit cells
synth -top ldo_seq -flatten
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# Split buses so each bit is a net of its own
splitnets -ports
opt_clean -purge
stat -liberty $liberty
check -assert

write_verilog -noattr -noexpr -nohex -nodec $output
