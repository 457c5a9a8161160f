# One figure against a swept quantity
namespace eval sweep {}

# records of signoff's values table (spec/values.csv), as dicts
proc sweep::read_values {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set header [lindex $lines 0]
    if {$header ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '$header'"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path line $number: expected 5 fields, found [llength $fields]"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path line $number: '$value' is not a number"
        }
        lappend records [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $records
}

# {x value} of every record of a row, in rising x, x read as KEY=x from where
proc sweep::points {records row key} {
    set points {}
    set seen {}
    foreach record $records {
        if {[dict get $record row] ne $row} {
            continue
        }
        set where [dict get $record where]
        if {![regexp "(?:^| )[string map {. \\.} $key]=(\\S+)" $where -> x] || ![string is double -strict $x]} {
            error "$row at '$where' gives no $key"
        }
        if {[dict exists $seen $x]} {
            error "$row has two values at $key=$x ('[dict get $seen $x]' and '$where')"
        }
        dict set seen $x $where
        lappend points [list $x [dict get $record value] [dict get $record unit] [dict get $record netlist]]
    }
    if {![llength $points]} {
        error "no value of $row in the table"
    }
    lsort -real -index 0 $points
}

# write KEY against ROW for gnuplot
proc sweep::main {values row key out} {
    set points [points [read_values $values] $row $key]
    set handle [open $out w]
    puts $handle "# $key ${row}_[lindex $points 0 2]"
    foreach point $points {
        lassign $point x value unit netlist
        puts $handle "$x $value"
        puts "sweep: $row = $value $unit at $key=$x ($netlist)"
    }
    close $handle
    llength $points
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh benches/sweep.tcl VALUES.csv ROW KEY OUT"
        exit 2
    }
    if {[catch {sweep::main {*}$argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
