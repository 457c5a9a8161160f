# Sequencer reset test in Icarus
# Usage: tclsh benches/seq_reset.tcl -rtl FILE -netlist FILE ?-work FOLDER?
#
# The testbench runs on the RTL and on the routed netlist with the kit's cell
# models; unknowns is the sum of the outputs found X or Z in both, and
# register_errors the sum of the checks at which the reference register held
# a known level other than its code.

set testbench [file join [file dirname [info script]] seq_reset_tb.sv]
set cell_models $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

proc fail {message} {
    puts stderr "seq_reset: error: $message"
    exit 1
}

# Read the options
set options [dict create]
if {[llength $argv] % 2} { fail "option without a value" }
foreach {key value} $argv {
    switch -- $key {
        -rtl - -netlist - -work { dict set options [string range $key 1 end] $value }
        default { fail "unknown option '$key'" }
    }
}
foreach key {rtl netlist} {
    if {![dict exists $options $key]} { fail "missing option -$key" }
    if {![file readable [dict get $options $key]]} { fail "can't read [dict get $options $key]" }
}
if {[dict exists $options work]} {
    set work [dict get $options work]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/seq/reset
}
file mkdir $work

# Compile one view and run the testbench on it
proc run_view {view sources defines} {
    global work testbench
    set image $work/seq_reset_$view.vvp
    file delete $image
    puts "seq_reset: $view: compiling"
    if {[catch {exec iverilog -g2012 {*}$defines -s seq_reset_tb -o $image \
            $testbench {*}$sources 2>@1} message]} {
        fail "$view: iverilog failed: $message"
    }
    puts "seq_reset: $view: running"
    set status [catch {exec vvp -n $image 2>@1} output]
    set channel [open $work/seq_reset_$view.log w]
    puts $channel $output
    close $channel
    foreach line [split $output \n] {
        if {[string match "seq_reset_tb:*" $line]} { puts "  $line" }
    }
    if {$status} { fail "$view: the simulation failed" }

    # Read the testbench's own count
    set counts [dict create]
    foreach name {checks unknowns register_checks register_errors} {
        set matches [regexp -all -inline -line "^seq_reset_tb: $name = (\\d+)\$" $output]
        if {[llength $matches] != 2} {
            fail "$view: the simulation printed no single count of $name"
        }
        dict set counts $name [lindex $matches 1]
    }
    if {[dict get $counts checks] == 0} { fail "$view: no output was checked" }
    if {[dict get $counts register_checks] == 0} { fail "$view: the register was not checked" }
    puts "seq_reset: $view: [dict get $counts unknowns] unknown of [dict get $counts checks] outputs checked"
    puts "seq_reset: $view: register wrong at [dict get $counts register_errors] of [dict get $counts register_checks] checks"
    return [list [dict get $counts unknowns] [dict get $counts register_errors]]
}

lassign [run_view rtl [list [dict get $options rtl]] {}] rtl_unknowns rtl_errors
lassign [run_view netlist \
    [list [dict get $options netlist] $cell_models/primitives.v $cell_models/sky130_fd_sc_hd.v] \
    {-DFUNCTIONAL -DUNIT_DELAY=#1}] netlist_unknowns netlist_errors
puts "unknowns = [expr {$rtl_unknowns + $netlist_unknowns}]"
puts "register_errors = [expr {$rtl_errors + $netlist_errors}]"
