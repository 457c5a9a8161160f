# Sequencer flow figures
# Usage: tclsh benches/seq_flow.tcl -corners FILE -route FILE
#
# -corners is the flow's corner report (flow/seq_final.tcl), -route the
# detailed router's metrics (5_2_route.json). Prints the worst setup and hold
# slack over the corners and the violations that routing left.

set corners {slow fast}
set checks {setup hold}

proc fail {message} {
    puts stderr "seq_flow: error: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} { fail "can't read $path" }
    set text [read $channel]
    close $channel
    return $text
}

# Read the options
set options [dict create]
if {[llength $argv] % 2} { fail "option without a value" }
foreach {key value} $argv {
    switch -- $key {
        -corners - -route { dict set options [string range $key 1 end] $value }
        default { fail "unknown option '$key'" }
    }
}
foreach key {corners route} {
    if {![dict exists $options $key]} { fail "missing option -$key" }
}

# Read each corner's slack; every line must be understood
set path [dict get $options corners]
set unit ""
set slack [dict create]
foreach line [split [string trim [read_text $path]] \n] {
    if {[regexp {^time unit (\S+)$} $line -> unit]} continue
    if {![regexp {^corner (\S+) (setup|hold) slack (\S+)$} $line -> corner check value]} {
        fail "$path: unparsed line '$line'"
    }
    if {$corner ni $corners} { fail "$path: unknown corner '$corner'" }
    if {![string is double -strict $value]} { fail "$path: slack '$value' is not a number" }
    # OpenSTA gives a slack of about 1e30 where no path is constrained
    if {abs($value) >= 1e6} { fail "$path: no constrained $check path at $corner" }
    if {[dict exists $slack $corner,$check]} { fail "$path: $corner $check given twice" }
    dict set slack $corner,$check $value
}
if {$unit ne "1ns"} { fail "$path: time unit is '$unit', not 1ns" }

# Take the worst of each check over the corners
foreach check $checks {
    set worst ""
    foreach corner $corners {
        if {![dict exists $slack $corner,$check]} { fail "$path: no $check slack at $corner" }
        set value [dict get $slack $corner,$check]
        puts "seq_flow: $corner $check slack $value ns"
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    dict set worst_slack $check $worst
}

# Read the router's violations, left by its last iteration
set path [dict get $options route]
set text [read_text $path]
set drc [regexp -all -inline -line {^\s*"detailedroute__route__drc_errors":\s*(\S+?),?\s*$} $text]
if {[llength $drc] != 2} { fail "$path: no single final count of routing violations" }
set antenna [regexp -all -inline -line {^\s*"detailedroute__antenna__violating__nets":\s*(\S+?),?\s*$} $text]
if {[llength $antenna] == 0} { fail "$path: no count of antenna violations" }
set drc [lindex $drc 1]
set antenna [lindex $antenna end]
foreach value [list $drc $antenna] {
    if {![string is digit -strict $value]} { fail "$path: violation count '$value' is not a count" }
}
puts "seq_flow: $drc routing and $antenna antenna violations"

puts "setup_slack_ns = [dict get $worst_slack setup]"
puts "hold_slack_ns = [dict get $worst_slack hold]"
puts "route_violations = [expr {$drc + $antenna}]"
