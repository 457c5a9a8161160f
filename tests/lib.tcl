# Test harness shared by the own suites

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

# a value within a tolerance
proc near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "error: $value"
    } else {
        report $name [expr {abs($value - $expected) <= $tolerance}] \
            "got $value, expected $expected +- $tolerance"
    }
}

# a value within a share of itself
proc near_relative {name script expected share} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "error: $value"
    } else {
        report $name [expr {abs($value - $expected) <= $share*abs($expected)}] \
            "got $value, expected $expected +- [expr {100*$share}] %"
    }
}

# a result equal to a string
proc equal {name script expected} {
    if {[catch {uplevel 1 $script} value]} {
        report $name 0 "error: $value"
    } else {
        report $name [expr {$value eq $expected}] "got '$value', expected '$expected'"
    }
}

# an error whose message matches a pattern
proc refuses {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        report $name [string match -nocase $pattern $message] "wrong error: $message"
    } else {
        report $name 0 "no error, returned $message"
    }
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
