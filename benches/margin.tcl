# Loop margins from double injection
#
# Reads what benches/loop.sp writes in its run folder and prints pm_deg, gm_db
# and pm_afb_deg. Each break file holds, a frequency a line, three complex
# vectors as ngspice's wrdata writes them (f re im, three times): v(x) and
# v(y) from the voltage-injection run, where x is the side that feeds the
# loop's input and y the side that the loop drives, and the current through
# the injection source (x to y) from the current-injection run, which injects
# 1 A into x. The loop gain is Middlebrook's combination of the two.
#
# Usage: tclsh benches/margin.tcl ?folder?   (default: $SIGNOFF_DIR)

namespace eval margin {
    variable pi [expr {acos(-1)}]
    # the operating point must regulate within this share of 1.4 V
    variable vout_nominal 1.4
    variable vout_tolerance 0.05
}

# complex arithmetic on {re im} pairs
proc margin::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc margin::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} {
        error "division by zero in the loop-gain computation"
    }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc margin::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc margin::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# phase in degrees, in (-180, 180]
proc margin::phase {a} {
    variable pi
    expr {atan2([lindex $a 1], [lindex $a 0])*180.0/$pi}
}

proc margin::wrap {degrees} {
    while {$degrees > 180.0} {set degrees [expr {$degrees - 360.0}]}
    while {$degrees <= -180.0} {set degrees [expr {$degrees + 360.0}]}
    return $degrees
}

# Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -vy/vx and
# Ti = iy/ix, where iy flows from x into the driving side and ix = 1 - iy
# into the loop's input. Where the input takes next to no current, Ti is
# huge: then T = (Tv - r) / (1 + (Tv + 2) r) with r = 1/Ti = ix/iy.
proc margin::loop_gain {vx vy iy} {
    set tv [div [list [expr {-[lindex $vy 0]}] [expr {-[lindex $vy 1]}]] $vx]
    set ix [list [expr {1.0 - [lindex $iy 0]}] [expr {-[lindex $iy 1]}]]
    if {[magnitude $iy] >= [magnitude $ix]} {
        set r [div $ix $iy]
        set top [add $tv [list [expr {-[lindex $r 0]}] [expr {-[lindex $r 1]}]]]
        set bottom [add {1.0 0.0} [mul [add $tv {2.0 0.0}] $r]]
    } else {
        set ti [div $iy $ix]
        set top [add [mul $tv $ti] {-1.0 0.0}]
        set bottom [add [add $tv $ti] {2.0 0.0}]
    }
    div $top $bottom
}

# read a break file into a list of {f T}
proc margin::read_break {path} {
    if {![file readable $path]} {
        error "no loop data: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set points {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9} {
            error "$path line $number: expected 9 numbers, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lassign $fields f vxr vxi f2 vyr vyi f3 iyr iyi
        if {$f != $f2 || $f != $f3 || $f <= 0} {
            error "$path line $number: the three frequencies differ or are not positive"
        }
        if {[llength $points] && $f <= [lindex $points end 0]} {
            error "$path line $number: frequencies do not rise"
        }
        lappend points [list $f [loop_gain [list $vxr $vxi] [list $vyr $vyi] [list $iyr $iyi]]]
    }
    if {[llength $points] < 10} {
        error "$path: [llength $points] frequencies, too few for a margin"
    }
    return $points
}

# unity-gain crossings: {f phase direction} for each, by interpolation in
# log f; the phase is unwrapped from the lowest frequency on
proc margin::unity_crossings {points} {
    set found {}
    set unwrapped [phase [lindex $points 0 1]]
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] f0 t0
        lassign [lindex $points $i] f1 t1
        set p0 $unwrapped
        set step [wrap [expr {[phase $t1] - [phase $t0]}]]
        set unwrapped [expr {$p0 + $step}]
        set m0 [expr {log10([magnitude $t0])}]
        set m1 [expr {log10([magnitude $t1])}]
        if {($m0 >= 0) == ($m1 >= 0)} {
            continue
        }
        set share [expr {$m0 / ($m0 - $m1)}]
        set f [expr {10**(log10($f0) + $share*(log10($f1) - log10($f0)))}]
        set direction [expr {$m1 < $m0 ? "falling" : "rising"}]
        lappend found [list $f [expr {$p0 + $share*$step}] $direction]
    }
    return $found
}

# phase margin: the least over all crossings of 180 + phase where the gain
# falls through 1, and of 180 - phase where it rises through 1 (the mirror
# case, as at the low-frequency crossing of a loop through a capacitor);
# returns {margin frequency} of the worst crossing
proc margin::phase_margin {crossings} {
    set worst ""
    set where ""
    foreach crossing $crossings {
        lassign $crossing f phase direction
        if {$direction eq "falling"} {
            set margin [expr {180.0 + $phase}]
        } elseif {$direction eq "rising"} {
            set margin [expr {180.0 - $phase}]
        } else {
            error "crossing at $f Hz has no direction"
        }
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
            set where $f
        }
    }
    list $worst $where
}

# gain margin: -20 log|T| where T crosses the negative real axis with |T| < 1;
# where the phase never gets there within the sweep, the attenuation at the
# top of the sweep stands in (the sweep runs far past every pole that matters)
proc margin::gain_margin {points} {
    set worst ""
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}] 1] r0 i0
        lassign [lindex $points $i 1] r1 i1
        if {($i0 >= 0) == ($i1 >= 0) || $i0 == $i1} {
            continue
        }
        set share [expr {$i0 / ($i0 - $i1)}]
        set real [expr {$r0 + $share*($r1 - $r0)}]
        if {$real >= 0 || -$real >= 1.0} {
            continue
        }
        set margin [expr {-20.0*log10(-$real)}]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    if {$worst eq ""} {
        set worst [expr {-20.0*log10([magnitude [lindex $points end 1]])}]
    }
    return $worst
}

# main loop: negative feedback with gain above 1 at the lowest frequency,
# and a unity crossing; anything else means the loop was not measured
proc margin::main_loop {points} {
    set first [lindex $points 0 1]
    if {[magnitude $first] <= 1.0} {
        error "main loop: |T| = [format %.3g [magnitude $first]] at the lowest frequency, so the loop is not working"
    }
    if {abs([phase $first]) >= 90.0} {
        error "main loop: T has phase [format %.1f [phase $first]] deg at the lowest frequency, so the feedback is positive"
    }
    set crossings [unity_crossings $points]
    if {![llength $crossings]} {
        error "main loop: no unity-gain crossing in the sweep"
    }
    lassign [phase_margin $crossings] margin where
    list $margin [gain_margin $points] $where
}

# active-feedback loop: with no unity crossing it is stable by its gain alone
proc margin::inner_loop {points} {
    set crossings [unity_crossings $points]
    if {![llength $crossings]} {
        return [list 180.0 ""]
    }
    phase_margin $crossings
}

# operating point: every name in the file must be near 1.4 V
proc margin::check_operating_point {path} {
    variable vout_nominal
    variable vout_tolerance
    if {![file readable $path]} {
        error "no operating point: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set count 0
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: cannot read '$line'"
        }
        if {abs($value - $vout_nominal) > $vout_tolerance*$vout_nominal} {
            error "$name = $value V at the operating point: the regulator is not regulating"
        }
        incr count
    }
    if {!$count} {
        error "$path holds no operating point"
    }
    return $count
}

proc margin::main {folder} {
    check_operating_point [file join $folder op.txt]
    lassign [main_loop [read_break [file join $folder loop_main.txt]]] pm gm fc
    lassign [inner_loop [read_break [file join $folder loop_afb.txt]]] pm_afb fc_afb
    puts [format "pm_deg = %.2f" $pm]
    puts [format "gm_db = %.2f" $gm]
    puts [format "fc_hz = %.4g" $fc]
    puts [format "pm_afb_deg = %.2f" $pm_afb]
    if {$fc_afb ne ""} {
        puts [format "fc_afb_hz = %.4g" $fc_afb]
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh margin.tcl ?folder?"
        exit 2
    }
    if {[llength $argv]} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "margin: no folder given and SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {margin::main $folder} message]} {
        puts stderr "margin: $message"
        exit 1
    }
}
