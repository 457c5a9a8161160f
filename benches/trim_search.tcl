# Reference trim search

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

namespace eval trim {
    variable codes 64
    variable nominal 32
    # a major carry: four or more bits change on the way into a multiple of 8
    variable carry 8
    variable room 27
    variable extremes {-40 105}
    variable gain 2.8
    variable vref 0.5
    # plausible started state: VBG window and VOUT against gain times VBG
    variable vbg_low 0.4
    variable vbg_high 0.6
    variable tracking_pct 5.0
    variable measured
    variable points 0
    variable logs
}

# TRIM5..TRIM0 levels of a code, high at the given voltage
proc trim::levels {code high} {
    variable codes
    if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        error "trim code '$code' is not 0..[expr {$codes - 1}]"
    }
    set levels {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($code >> $bit) & 1 ? $high : 0}]
    }
    return $levels
}

# The code whose value lies nearest the target. evaluate is a command prefix
# that returns the value at a code; direction is 1 when the value rises with
# the code and -1 when it falls. Returns a dict of code, value, values (code to
# value, in the order asked) and points.
proc trim::search {evaluate target {direction 1}} {
    variable codes
    variable nominal
    variable carry
    if {$direction != 1 && $direction != -1} {
        error "direction must be 1 or -1, not $direction"
    }
    if {![fit::finite $target]} {
        error "target '$target' is not a number"
    }
    set values [dict create]

    # bisect from the nominal code; low and high bracket the target
    set low -1
    set high $codes
    set code $nominal
    for {set step [expr {$nominal/2}]} {1} {set step [expr {$step/2}]} {
        dict set values $code [trim::ask_value $evaluate $code]
        if {([dict get $values $code] - $target)*$direction < 0} {
            set low $code
            set next [expr {$code + $step}]
        } else {
            set high $code
            set next [expr {$code - $step}]
        }
        if {$step == 0} {
            break
        }
        set code $next
    }

    # codes between the bracket's ends (code 0 when every value is above)
    for {set code [expr {max($low + 1, 0)}]} {$code < min($high, $codes)} {incr code} {
        trim::ask_once values $evaluate $code
    }

    # A step back at a major carry can put the code beyond the bracket nearer
    # than both of its ends, so that code is asked too, and from there the
    # walk goes on while a neighbour is nearer.
    if {$low > 0 && $low % $carry == 0} {
        trim::ask_once values $evaluate [expr {$low - 1}]
    }
    if {$high + 1 < $codes && ($high + 1) % $carry == 0} {
        trim::ask_once values $evaluate [expr {$high + 1}]
    }
    set best [trim::nearest $values $target]
    set walk 0
    while {$best != $low && $best != $high && $walk < 4} {
        foreach code [list [expr {$best - 1}] [expr {$best + 1}]] {
            if {$code >= 0 && $code < $codes} {
                trim::ask_once values $evaluate $code
            }
        }
        set nearer [trim::nearest $values $target]
        if {$nearer == $best} {
            break
        }
        set best $nearer
        incr walk
    }

    # refuse a table that runs the other way
    set asked [lsort -integer [dict keys $values]]
    set first [dict get $values [lindex $asked 0]]
    set last [dict get $values [lindex $asked end]]
    if {($last - $first)*$direction <= 0} {
        error "the value does not [expr {$direction > 0 ? {rise} : {fall}}] with the code\
            ($first at code [lindex $asked 0], $last at code [lindex $asked end])"
    }
    dict create code $best value [dict get $values $best] values $values points [dict size $values]
}

proc trim::ask_once {name evaluate code} {
    upvar 1 $name values
    if {![dict exists $values $code]} {
        dict set values $code [trim::ask_value $evaluate $code]
    }
}

proc trim::ask_value {evaluate code} {
    set value [{*}$evaluate $code]
    if {![fit::finite $value]} {
        error "code $code gave '$value', not a number"
    }
    return $value
}

# the asked code nearest the target, the lower code on a tie
proc trim::nearest {values target} {
    set best {}
    foreach code [lsort -integer [dict keys $values]] {
        set distance [expr {abs([dict get $values $code] - $target)}]
        if {$best eq "" || $distance < $least} {
            set best $code
            set least $distance
        }
    }
    return $best
}

# refuse a point that is not the reference's started, regulating state
proc trim::started {vbg vout} {
    variable vbg_low
    variable vbg_high
    variable gain
    variable tracking_pct
    foreach {name value} [list VBG $vbg VOUT $vout] {
        if {![fit::finite $value]} {
            error "$name is '$value', not a number"
        }
    }
    if {$vbg < $vbg_low || $vbg > $vbg_high} {
        error "VBG is $vbg V, outside $vbg_low to $vbg_high V: the reference has not started"
    }
    set tracking [fit::error_pct $vout [expr {$gain*$vbg}]]
    if {abs($tracking) > $tracking_pct} {
        error "VOUT is $vout V, [format %.3g $tracking] % from $gain times VBG: not regulating"
    }
    return 1
}

# The whole search for one sample. measure is a command prefix that returns a
# dict of vout and vbg at a code and a temperature. Returns the chosen code,
# the points asked and the figures as a list of names and values.
proc trim::run {measure {target 1.4} {direction 1}} {
    variable measured
    variable points
    variable nominal
    variable room
    variable extremes
    array unset measured
    set points 0

    # pick the code at room temperature, the nominal code asked first
    set found [trim::search [list trim::room_vout $measure] $target $direction]
    set code [dict get $found code]

    # hold it at both temperature ends
    foreach temperature $extremes {
        trim::point $measure $code $temperature
    }

    # steps to the neighbouring codes, as asked at room temperature
    set steps {}
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {[info exists measured($neighbour,$room)]} {
            lappend steps [expr {[dict get $measured($neighbour,$room) vout] - [dict get $measured($code,$room) vout]}]
        }
    }
    set held [list $measured($code,$room) $measured($code,[lindex $extremes 0]) $measured($code,[lindex $extremes 1])]
    dict create code $code points $points \
        figures [trim::figures $held $measured($nominal,$room) $steps $target]
}

proc trim::room_vout {measure code} {
    variable room
    dict get [trim::point $measure $code $room] vout
}

proc trim::point {measure code temperature} {
    variable measured
    variable points
    set result [{*}$measure $code $temperature]
    incr points
    foreach name {vout vbg} {
        if {![dict exists $result $name]} {
            error "code $code at $temperature C gave no $name"
        }
    }
    if {[catch {trim::started [dict get $result vbg] [dict get $result vout]} message]} {
        error "code $code at $temperature C: $message"
    }
    set measured($code,$temperature) $result
}

# Figures of one sample: held is the chosen code's vout and vbg at room, cold
# and hot; nominal is the nominal code's at room; steps are VOUT's steps to
# the neighbouring codes.
proc trim::figures {held nominal steps target} {
    variable gain
    variable vref
    if {[llength $held] != 3} {
        error "the held code needs three temperatures, not [llength $held]"
    }
    set errors {}
    set vbgs {}
    set tracking {}
    foreach point $held {
        lappend errors [fit::error_pct [dict get $point vout] $target]
        lappend vbgs [dict get $point vbg]
        lappend tracking [fit::error_pct [dict get $point vout] [expr {$gain*[dict get $point vbg]}]]
    }
    lassign $errors room cold hot
    set figures [list vout_err_pct [fit::worst $errors] \
        vout_err_27c_pct $room vout_err_m40c_pct $cold vout_err_105c_pct $hot]

    # untrimmed parts at the nominal code
    set vbg [dict get $nominal vbg]
    set vout [dict get $nominal vout]
    lappend figures ref_err_pct [fit::error_pct $vbg $vref] \
        core_err_pct [fit::error_pct $vout [expr {$gain*$vbg}]] \
        untrimmed_err_pct [fit::error_pct $vout $target]

    # leftover budget: the step, VBG's box, the regulator's drift
    if {[llength $steps]} {
        set largest 0.0
        foreach step $steps {
            set largest [expr {max($largest, abs($step))}]
        }
        lappend figures step_pct [expr {100.0*$largest/$target}]
    }
    lappend figures vbg_box_pct [expr {100.0*([tcl::mathfunc::max {*}$vbgs] - [tcl::mathfunc::min {*}$vbgs])/[lindex $vbgs 0]}] \
        core_drift_pct [fit::worst [list [expr {[lindex $tracking 1] - [lindex $tracking 0]}] \
            [expr {[lindex $tracking 2] - [lindex $tracking 0]}]]]
    return $figures
}

# the first line of ngspice's output that reports a failure, or ""
proc trim::failure {output} {
    foreach line [split $output "\n"] {
        set text [string trim $line]
        regsub {^ngspice \d+ -> } $text {} text
        if {[regexp -nocase {^(error|fatal)\M|simulation\(s\) aborted|simulation interrupted|timestep too small|is not available|no such vector|failed!$|circuit not parsed|no circuit loaded} $text]} {
            return $text
        }
    }
    return ""
}

# values printed by ngspice as "NAME = number", each name exactly once
proc trim::printed {output names} {
    set values [dict create]
    foreach name $names {
        regsub -all {[][{}()*+?.\\^$|]} $name {\\&} pattern
        set found [regexp -all -inline -line "^\\s*$pattern\\s*=\\s*(\\S+)\\s*$" $output]
        if {![llength $found]} {
            error "no value of $name in ngspice's output"
        }
        if {[llength $found] > 2} {
            error "$name printed [expr {[llength $found]/2}] times"
        }
        set value [lindex $found 1]
        if {![fit::finite $value]} {
            error "$name printed as '$value', not a number"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# ngspice in pipe mode: one session a run, so that the kit is loaded once
proc trim::session_open {deck log} {
    set session [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $session -buffering line
    variable logs
    set logs($session) [open $log w]
    set output [trim::ask $session {}]
    set line [trim::failure $output]
    if {$line ne ""} {
        error "ngspice could not load $deck: $line"
    }
    return $session
}

# send commands and return what ngspice printed for them
proc trim::ask {session commands} {
    variable logs
    set marker trim_ready
    set log $logs($session)
    foreach command [concat $commands [list "echo $marker"]] {
        puts $session $command
        puts $log "> $command"
    }
    flush $session
    set output ""
    while {1} {
        if {[gets $session line] < 0} {
            flush $log
            error "ngspice ended before answering: [trim::failure $output]"
        }
        puts $log $line
        if {[string trim $line] eq $marker} {
            break
        }
        append output $line "\n"
    }
    return $output
}

proc trim::session_close {session} {
    variable logs
    puts $session quit
    flush $session
    read $session
    catch {close $session}
    close $logs($session)
    unset logs($session)
}
