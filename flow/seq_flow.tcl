# Sequencer place and route
# Run from the project root: tclsh flow/seq_flow.tcl ?WORK_FOLDER?

set root [pwd]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "build/seq_flow"}]]
if {![info exists env(FLOW_HOME)] || ![file exists $env(FLOW_HOME)/Makefile]} {
    puts stderr "seq_flow: error: FLOW_HOME does not hold OpenROAD-flow-scripts"
    exit 1
}

# Start from an empty folder, so no step of an earlier run is reused
file delete -force $work
file mkdir $work

# Run the stock flow up to the final report
set env(SEQ_ROOT) $root
set config $root/flow/config.mk
set results $work/results/sky130hd/ldo_seq/base
set logs $work/logs/sky130hd/ldo_seq/base
puts "seq_flow: running the flow in $work"
set start [clock seconds]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
        $logs/6_report.log $results/6_final.v >@ stdout 2>@ stderr} message]} {
    puts stderr "seq_flow: error: the flow failed: $message"
    exit 1
}

# Check that the flow wrote what the netlist and the bench read
# Remove the netlist otherwise, so that make runs the flow again.
foreach file [list $results/6_final.v $logs/5_2_route.json \
        $work/reports/sky130hd/ldo_seq/base/6_corners.rpt] {
    if {![file exists $file]} {
        puts stderr "seq_flow: error: the flow wrote no [file tail $file]"
        file delete $results/6_final.v
        exit 1
    }
}
puts "seq_flow: done in [expr {[clock seconds] - $start}] s"
