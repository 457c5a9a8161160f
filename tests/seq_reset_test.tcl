# Reset test script test
# Run from the project root: tclsh tests/seq_reset_test.tcl

set cases tests/cases/seq_reset
set work build/seq/test/reset
file mkdir $work

# Each case: name, RTL, netlist, expected unknowns or fail
# The testbench checks each output 54 times, so one output that is never
# known gives 54 in each view. A register that takes the code at the wrong
# edge, or keeps it in sleep, fails the run.
set tests {
    known            known.sv                known.sv                 0
    rtl_x            pgood_x.sv              known.sv                 54
    netlist_z        known.sv                amp_en_z.sv              54
    both             pgood_x.sv              amp_en_z.sv              108
    register_x       register_x.sv           known.sv                 54
    every_edge       register_every_edge.sv  known.sv                 fail
    not_cleared      known.sv                register_not_cleared.sv  fail
    fatal            known.sv                fatal.sv                 fail
    early_finish     early_finish.sv         known.sv                 fail
    garbled          known.sv                garbled.sv               fail
    missing_netlist  known.sv                absent.sv                fail
}

set passed 0
set failed 0
foreach {name rtl netlist expected} $tests {
    set status [catch {exec tclsh benches/seq_reset.tcl -rtl $cases/$rtl \
        -netlist $cases/$netlist -work $work/$name 2>@1} output]
    set counts [regexp -all -inline -line {^unknowns = (\d+)$} $output]

    # Compare with the expected outcome
    if {$expected eq "fail"} {
        if {$status && [llength $counts] == 0} {
            set verdict passed
            set reason "rejected: [lindex [regexp -inline -line {seq_reset: error: .*} $output] 0]"
        } else {
            set verdict failed
            set reason "gave a count where the run must fail"
        }
    } elseif {$status} {
        set verdict failed
        set reason "failed: [lindex [regexp -inline -line {seq_reset: error: .*} $output] 0]"
    } elseif {[llength $counts] != 2} {
        set verdict failed
        set reason "printed no single count"
    } elseif {[lindex $counts 1] != $expected} {
        set verdict failed
        set reason "unknowns = [lindex $counts 1], expected $expected"
    } else {
        set verdict passed
        set reason "unknowns = $expected"
    }
    incr $verdict
    puts "seq_reset $name: $verdict ($reason)"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
