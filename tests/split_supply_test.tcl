# Supply splitter tests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set cases tests/cases/split_supply
set work build/tests/split_supply
file delete -force $work
file mkdir $work

# run the script; returns {status message}
proc split_run {arguments} {
    set status [catch {exec tclsh benches/split_supply.tcl {*}$arguments 2>@1} message]
    list $status $message
}

puts "split_supply tests: known answers"
set output $work/good.spice
lassign [split_run [list -core $cases/core.spice -subckt small_core -o $output \
    -split {VIN cell_two cell_one} -split {VOUT cell_two}]] status message
if {$status || ![file exists $output]} {
    report "two cells, continuation line, parameter, supply not first" 0 $message
} else {
    set expected [string trim [read_text $cases/good.expected.spice]]
    set got [string trim [read_text $output]]
    report "two cells, continuation line, parameter, supply not first" [expr {$got eq $expected}] "got:\n$got"
}

set output $work/other.spice
lassign [split_run [list -core $cases/core.spice -subckt OTHER_CORE -o $output -split {VIN cell_one}]] status message
if {$status || ![file exists $output]} {
    report "second subcircuit of the file, name in other case" 0 $message
} else {
    set text [read_text $output]
    report "second subcircuit of the file, name in other case" \
        [expr {[string match "*.subckt OTHER_CORE_split VIN VSS VIN_CELL_ONE\nXone VSS VSS VIN_CELL_ONE VSS cell_one\n.ends OTHER_CORE_split*" $text]}] $text
}

puts "split_supply tests: inputs that must fail and write nothing"
set stale $work/stale.spice
set tests [list \
    "missing core file"      [list -core $cases/absent.spice -subckt small_core -split {VIN cell_one}] "*can't read*" \
    "no such subcircuit"     [list -core $cases/core.spice -subckt big_core -split {VIN cell_one}] "*no .subckt big_core*" \
    "subcircuit without end" [list -core $cases/open.spice -subckt small_core -split {VIN cell_one}] "*no .ends*" \
    "cell placed twice"      [list -core $cases/twice.spice -subckt small_core -split {VIN cell_two}] "*2 instances of cell_two*" \
    "cell not placed"        [list -core $cases/core.spice -subckt small_core -split {VIN cell_three}] "*0 instances of cell_three*" \
    "net not a port"         [list -core $cases/core.spice -subckt small_core -split {MID cell_one}] "*not a port*" \
    "cell without the net"   [list -core $cases/core.spice -subckt small_core -split {VOUT cell_one}] "*has no node VOUT*" \
    "same split twice"       [list -core $cases/core.spice -subckt small_core -split {VIN cell_one} -split {VIN cell_one}] "*twice*" \
    "split without a cell"   [list -core $cases/core.spice -subckt small_core -split {VIN}] "*wants*" \
    "unknown option"         [list -core $cases/core.spice -subckt small_core -split {VIN cell_one} -mode fast] "*unknown option*" \
    "no split"               [list -core $cases/core.spice -subckt small_core] "*no -split*" \
]
foreach {name arguments pattern} $tests {
    set handle [open $stale w]
    puts $handle "* left from an earlier run"
    close $handle
    lassign [split_run [concat $arguments [list -o $stale]]] status message
    report $name [expr {$status && [string match $pattern $message] && ![file exists $stale]}] \
        "exit $status, stale output [expr {[file exists $stale] ? "kept" : "removed"}]: $message"
}
lassign [split_run [list -core $cases/core.spice -subckt small_core -split {VIN cell_one}]] status message
report "missing output option" [expr {$status && [string match "*missing option -o*" $message]}] $message

finish
