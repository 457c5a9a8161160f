# Flow figure reader test
# Run from the project root: tclsh tests/seq_flow_test.tcl

set cases tests/cases/seq_flow

# Each case: name, corner report, route metrics, expected figures or fail
set tests {
    slow_setup_fast_hold  slow_setup_fast_hold.rpt  clean.json       {3.5 0.25 0}
    fast_setup_slow_hold  fast_setup_slow_hold.rpt  clean.json       {3.5 0.25 0}
    negative              negative.rpt              clean.json       {-0.5 -0.03 0}
    violations            slow_setup_fast_hold.rpt  violations.json  {3.5 0.25 5}
    picoseconds           picoseconds.rpt           clean.json       fail
    garbled_corners       garbled.rpt               clean.json       fail
    one_corner            one_corner.rpt            clean.json       fail
    extra_line            extra_line.rpt            clean.json       fail
    unconstrained         unconstrained.rpt         clean.json       fail
    missing_corners       absent.rpt                clean.json       fail
    garbled_route         slow_setup_fast_hold.rpt  garbled.json     fail
    no_route_count        slow_setup_fast_hold.rpt  no_count.json    fail
    missing_route         slow_setup_fast_hold.rpt  absent.json      fail
}

set names {setup_slack_ns hold_slack_ns route_violations}

set passed 0
set failed 0
foreach {name corners route expected} $tests {
    set status [catch {exec tclsh benches/seq_flow.tcl -corners $cases/$corners \
        -route $cases/$route 2>@1} output]
    set figures {}
    foreach figure $names {
        if {[regexp -line "^$figure = (\\S+)\$" $output -> value]} { lappend figures $value }
    }

    # Compare with the expected outcome
    if {$expected eq "fail"} {
        if {$status && [llength $figures] == 0} {
            set verdict passed
            set reason "rejected: [lindex [regexp -inline -line {seq_flow: error: .*} $output] 0]"
        } else {
            set verdict failed
            set reason "gave figures where the run must fail"
        }
    } elseif {$status || [llength $figures] != 3} {
        set verdict failed
        set reason "no figures: [lindex [regexp -inline -line {seq_flow: error: .*} $output] 0]"
    } else {
        set verdict passed
        set reason [join $figures ", "]
        foreach figure $names value $figures want $expected {
            if {abs($value - $want) > 1e-9} {
                set verdict failed
                set reason "$figure = $value, expected $want"
            }
        }
    }
    incr $verdict
    puts "seq_flow $name: $verdict ($reason)"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
