# Project test run: own tests, then sign-off of every configuration
#
# Usage: tclsh tests/run.tcl CONFIG...
# Each own suite ends with a line "N passed, M failed"; each configuration
# counts as passed when signoff's verdict is PASS or OPEN (open items are on
# signoff/pending, printed below), and as failed otherwise.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0

# run a command, echoing its output, and return that output
proc run_logged {command} {
    set pipe [open "|$command 2>@1" r]
    fconfigure $pipe -buffering line
    set output ""
    while {[gets $pipe line] >= 0} {
        puts $line
        append output $line "\n"
    }
    set status 0
    if {[catch {close $pipe} message options]} {
        set status 1
    }
    list $status $output
}

# own suites
foreach suite {
    {tclsh tests/margin_test.tcl}
    {tclsh tests/split_supply_test.tcl}
    {tclsh tests/plot_test.tcl}
    {tclsh tests/seq_checks_test.tcl}
    {tclsh tests/model_fit_test.tcl}
    {tclsh tests/model_bench_test.tcl}
    {tclsh tests/trim_test.tcl}
    {tclsh tests/comp_total_test.tcl}
    {tclsh tests/bode_test.tcl}
    {tclsh tests/sweep_test.tcl}
    {make --no-print-directory test-seq-netlist}
    {make --no-print-directory test-seq-reset}
    {make --no-print-directory test-seq-flow}
} {
    puts "== $suite"
    lassign [run_logged $suite] status output
    if {![regexp {(?n)^(\d+) passed, (\d+) failed\s*$} $output -> good bad]} {
        puts "no count from: $suite"
        incr failed
        continue
    }
    incr passed $good
    incr failed $bad
    if {$status && !$bad} {
        puts "$suite exited non-zero"
        incr failed
    }
}

# open items
puts "== signoff/pending"
if {[file readable signoff/pending]} {
    set handle [open signoff/pending]
    puts -nonewline [read $handle]
    close $handle
} else {
    puts "(none)"
}

# sign-off, whole, on each configuration
if {![llength $argv]} {
    puts "no sign-off configuration given"
    incr failed
}
foreach config $argv {
    puts "== signoff run $config"
    lassign [run_logged "signoff run $config"] status output
    set lines [split [string trim $output] "\n"]
    set verdict [lindex $lines end]
    if {!$status && [regexp {^SIGNOFF (PASS|OPEN)\M} $verdict]} {
        incr passed
    } else {
        puts "sign-off of $config: $verdict"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
