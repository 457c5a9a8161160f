# Netlist writer test
# Run from the project root: tclsh tests/seq_netlist_test.tcl
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set cases tests/cases/seq_netlist
set work build/seq/test
file mkdir $work

set common [list -library $cases/cells.spice -module small -subckt small_wrap \
    -power VDD -ground GND -input {EN en lib__buf} -input {CLK clk lib__and2 A=en} \
    -output {OUT out lib__buf}]

# Each case: name, netlist, expected outcome and, for a pass, the known answer
set tests {
    good         good.v         pass good.expected.spice
    physical     physical.v     pass physical.expected.spice
    no_devices   no_devices.v   fail {}
    garbled      garbled.v      fail {}
    unknown_cell unknown_cell.v fail {}
    open_input   open_input.v   fail {}
    collision    collision.v    fail {}
}

set passed 0
set failed 0
foreach {name netlist outcome expected} $tests {
    set output $work/$name.spice
    file delete $output
    set status [catch {exec tclsh flow/seq_netlist.tcl -verilog $cases/$netlist {*}$common \
        -o $output 2>@1} message]

    # Compare with the expected outcome
    if {$outcome eq "fail"} {
        if {$status && ![file exists $output]} {
            set verdict passed
            set reason "rejected: [lindex [split [string trim $message] \n] 0]"
        } else {
            set verdict failed
            set reason "accepted a netlist that must be rejected"
        }
    } elseif {$status} {
        set verdict failed
        set reason "rejected: [string trim $message]"
    } elseif {[read_text $output] ne [read_text $cases/$expected]} {
        set verdict failed
        set reason "differs from $expected"
    } else {
        set verdict passed
        set reason "matches $expected"
    }
    incr $verdict
    puts "seq_netlist $name: $verdict ($reason)"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
