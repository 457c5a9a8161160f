# Reset test script test
# Run from the project root: tclsh tests/seq_reset_test.tcl

set cases tests/cases/seq_reset
set work build/seq/test/reset
file mkdir $work

# Each case: name, RTL, netlist, expected unknowns and register errors, or fail
# The testbench checks each output 54 times, so one output that is never
# known gives 54 in each view. A register with no clear is unknown at the
# first 5 checks of its 7 outputs, and wrong at the 2 checks after EN falls.
set tests {
    known            known.sv                known.sv                 {0 0}
    rtl_x            pgood_x.sv              known.sv                 {54 0}
    netlist_z        known.sv                amp_en_z.sv              {54 0}
    both             pgood_x.sv              amp_en_z.sv              {108 0}
    register_x       register_x.sv           known.sv                 {54 0}
    every_edge       register_every_edge.sv  known.sv                 {0 1}
    not_cleared      known.sv                register_not_cleared.sv  {35 2}
    fatal            known.sv                fatal.sv                 fail
    early_finish     early_finish.sv         known.sv                 fail
    garbled          known.sv                garbled.sv               fail
    missing_netlist  known.sv                absent.sv                fail
}

set names {unknowns register_errors}

set passed 0
set failed 0
foreach {name rtl netlist expected} $tests {
    set status [catch {exec tclsh benches/seq_reset.tcl -rtl $cases/$rtl \
        -netlist $cases/$netlist -work $work/$name 2>@1} output]
    set figures {}
    set counts 0
    foreach figure $names {
        set matches [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
        incr counts [expr {[llength $matches] / 2}]
        if {[llength $matches] == 2} { lappend figures [lindex $matches 1] }
    }

    # Compare with the expected outcome
    if {$expected eq "fail"} {
        if {$status && $counts == 0} {
            set verdict passed
            set reason "rejected: [lindex [regexp -inline -line {seq_reset: error: .*} $output] 0]"
        } else {
            set verdict failed
            set reason "gave a count where the run must fail"
        }
    } elseif {$status} {
        set verdict failed
        set reason "failed: [lindex [regexp -inline -line {seq_reset: error: .*} $output] 0]"
    } elseif {[llength $figures] != 2 || $counts != 2} {
        set verdict failed
        set reason "printed no single count of each figure"
    } elseif {$figures ne $expected} {
        set verdict failed
        set reason "unknowns, register_errors = [join $figures {, }], expected [join $expected {, }]"
    } else {
        set verdict passed
        set reason "unknowns, register_errors = [join $figures {, }]"
    }
    incr $verdict
    puts "seq_reset $name: $verdict ($reason)"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
