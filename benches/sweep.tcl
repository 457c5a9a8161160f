# One figure against a swept quantity
namespace eval sweep {}

# runs of a bench as signoff sim prints them, as dicts
# A run's line reads "iq tt temp=-40.0 vdd=1.8: supply=-4.8e-05, iq_ua=48.298".
# The records configuration has no rows, so its values table stays empty and
# the printed lines are the only place the figures appear.
proc sweep::read_runs {path bench} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set runs {}
    set number 0
    foreach line $lines {
        incr number
        if {[lindex [split $line] 0] ne $bench} {
            continue
        }
        if {![regexp {^\S+ (\S+)((?: \S+=\S+)*): (.*)$} $line -> corner settings printed]} {
            error "$path line $number: cannot read '$line'"
        }
        set figures {}
        foreach item [split $printed ,] {
            if {![regexp {^\s*(\S+)=(\S+)\s*$} $item -> name value] || ![string is double -strict $value]} {
                error "$path line $number: cannot read '[string trim $item]'"
            }
            dict set figures $name $value
        }
        set where [dict create]
        foreach setting [regexp -all -inline {\S+} $settings] {
            lassign [split $setting =] name value
            dict set where $name $value
        }
        lappend runs [dict create corner $corner where $where figures $figures]
    }
    if {![llength $runs]} {
        error "$path holds no run of $bench"
    }
    return $runs
}

# {x value} of a figure in every run, in rising x of one setting
proc sweep::points {runs figure key} {
    set points {}
    set seen {}
    foreach run $runs {
        set where [dict get $run where]
        if {![dict exists $where $key] || ![string is double -strict [dict get $where $key]]} {
            error "a run at [dict get $run corner] gives no $key"
        }
        set x [dict get $where $key]
        if {![dict exists [dict get $run figures] $figure]} {
            error "the run at $key=$x gave no $figure"
        }
        if {[dict exists $seen $x]} {
            error "two runs at $key=$x"
        }
        dict set seen $x 1
        lappend points [list $x [dict get $run figures $figure]]
    }
    lsort -real -index 0 $points
}

# write KEY against FIGURE for gnuplot
proc sweep::main {log bench figure key out} {
    set points [points [read_runs $log $bench] $figure $key]
    set handle [open $out w]
    puts $handle "# $key $figure"
    foreach point $points {
        lassign $point x value
        puts $handle "$x $value"
        puts "sweep: $figure = $value at $key=$x"
    }
    close $handle
    llength $points
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh benches/sweep.tcl LOG BENCH FIGURE KEY OUT"
        exit 2
    }
    if {[catch {sweep::main {*}$argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
