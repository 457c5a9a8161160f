# Swept-figure script tests
source [file join [file dirname [file normalize [info script]]] .. benches sweep.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases sweep]
set scratch [file join $root build tests sweep]
file delete -force $scratch
file mkdir $scratch
set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc equal {name script expected} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "error: $value"
    } else {
        report $name [expr {$value eq $expected}] "got '$value', expected '$expected'"
    }
}

proc refuses {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        report $name [string match -nocase $pattern $message] "wrong error: $message"
    } else {
        report $name 0 "no error, returned $message"
    }
}

# x and value columns of a sweep
proc pairs {points} {
    set pairs {}
    foreach point $points {
        lappend pairs [lrange $point 0 1]
    }
    return $pairs
}

puts "sweep tests: a current against temperature"
set records [sweep::read_values [file join $cases iq_temp.csv]]
equal "four records read" {llength $records} 4
equal "three temperatures in rising order" {pairs [sweep::points $records iq temp]} {{-40 48.5} {27 55.5} {105 61.25}}
equal "unit and netlist kept" {lrange [lindex [sweep::points $records iq temp] 0] 2 3} {uA extracted}
equal "the other row alone" {pairs [sweep::points $records shutdown vdd]} {{1.95 0.0015}}
equal "reversed table, same order" {pairs [sweep::points [lreverse $records] iq temp]} {{-40 48.5} {27 55.5} {105 61.25}}

puts "sweep tests: tables that give no curve"
refuses "row not in the table" {sweep::points $records wake temp} "*no value of wake*"
refuses "two values at one temperature" {sweep::points [sweep::read_values [file join $cases iq_twice.csv]] iq temp} "*two values at temp=27*"
refuses "record without the key" {sweep::points [sweep::read_values [file join $cases no_key.csv]] iq temp} "*gives no temp*"
refuses "key only as a prefix" {sweep::points $records iq tem} "*gives no tem*"

puts "sweep tests: missing and garbled tables"
refuses "missing table" {sweep::read_values [file join $cases absent.csv]} "*missing*"
refuses "garbled header" {sweep::read_values [file join $cases garbled_header.csv]} "*unexpected header*"
refuses "garbled value" {sweep::read_values [file join $cases garbled_value.csv]} "*not a number*"
refuses "short line" {sweep::read_values [file join $cases short_line.csv]} "*expected 5 fields, found 4*"

puts "sweep tests: the script"
set out [file join $scratch iq_temp.txt]
set script [file join $root benches sweep.tcl]
if {[catch {exec tclsh $script [file join $cases iq_temp.csv] iq temp $out} output]} {
    report "script writes the curve" 0 $output
} else {
    set handle [open $out]
    set text [read $handle]
    close $handle
    equal "script writes the curve" {set text} "# temp iq_uA\n-40 48.5\n27 55.5\n105 61.25\n"
}
report "script fails on a garbled table" [catch {exec tclsh $script [file join $cases garbled_value.csv] iq temp $out}] "it exited 0"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
