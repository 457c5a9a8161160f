# Loop gain curves from the loop bench
source [file join [file dirname [file normalize [info script]]] margin.tcl]

namespace eval bode {}

# gain in dB and phase in degrees of each {f T}
# The phase is unwrapped from the lowest frequency on, so a loop that turns
# past -180 deg reads -200, not +160.
proc bode::curve {points} {
    set rows {}
    set phase ""
    foreach point $points {
        lassign $point f gain
        set magnitude [margin::magnitude $gain]
        if {$magnitude == 0} {
            error "the loop gain is zero at $f Hz"
        }
        set raw [margin::phase $gain]
        if {$phase eq ""} {
            set phase $raw
        } else {
            set phase [expr {$phase + [margin::wrap [expr {$raw - $previous}]]}]
        }
        set previous $raw
        lappend rows [list $f [expr {20.0*log10($magnitude)}] $phase]
    }
    return $rows
}

# write the curve as gnuplot reads it
proc bode::write {path rows} {
    set handle [open $path w]
    puts $handle "# frequency_hz gain_db phase_deg"
    foreach row $rows {
        puts $handle [format "%.6e %.4f %.4f" {*}$row]
    }
    close $handle
}

# convert the main loop's break file of every run folder under a bench's folder
proc bode::main {runs {source loop_main.txt} {target bode.txt}} {
    set folders [lsort [glob -nocomplain -type d -directory $runs *]]
    if {![llength $folders]} {
        error "no run folder under $runs"
    }
    foreach folder $folders {
        set rows [curve [margin::read_break [file join $folder $source]]]
        write [file join $folder $target] $rows
        lassign [lindex $rows 0] f gain phase
        puts [format "bode: %s, %d points, %.1f dB and %.1f deg at %g Hz" \
            [file join $folder $target] [llength $rows] $gain $phase $f]
    }
    llength $folders
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/bode.tcl RUNS"
        exit 2
    }
    if {[catch {bode::main [lindex $argv 0]} message]} {
        puts stderr "bode: $message"
        exit 1
    }
}
