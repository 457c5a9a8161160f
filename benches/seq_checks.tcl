# Sequencer checks

namespace eval seq {
    # an output must settle within this time of EN falling (s)
    variable clear_time 100e-9
    # a nesting violation shorter than this is buffer skew, not a fault (s)
    variable skew_time 20e-9
    # a counted delay may differ from whole cycles by this share of a period
    variable cycle_tolerance 0.1
    variable register {ref_en ref_trim5 ref_trim4 ref_trim3 ref_trim2 ref_trim1 ref_trim0}
    variable outputs [concat {bias_en amp_en pass_en pgood} $register]
}

# Read a wrdata table with one scale and a header of vector names
# Returns a dict from each name (v(...) stripped) to its list of values.
proc seq::read_table {path} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "$path holds fewer than two rows"
    }
    set names {}
    foreach name [lindex $lines 0] {
        regsub {^v\((.*)\)$} [string tolower $name] {\1} name
        lappend names $name
    }
    if {[lindex $names 0] ne "time"} {
        error "$path does not begin with a time column"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set row_number 1
    foreach line [lrange $lines 1 end] {
        incr row_number
        if {[llength $line] != [llength $names]} {
            error "$path row $row_number has [llength $line] values, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$path row $row_number: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# List the crossings of a threshold as {time rise|fall} pairs
proc seq::edges {times values threshold} {
    set edges {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set was_high [expr {$previous > $threshold}]
        set is_high [expr {$value > $threshold}]
        if {$was_high != $is_high} {
            set crossing [expr {$previous_time + ($threshold - $previous) \
                * ($time - $previous_time) / ($value - $previous)}]
            lappend edges [list $crossing [expr {$is_high ? "rise" : "fall"}]]
        }
        set previous_time $time
        set previous $value
    }
    return $edges
}

# First edge of a kind within [from, to), or "" when there is none
proc seq::first_edge {edges kind from to} {
    foreach edge $edges {
        lassign $edge time direction
        if {$direction eq $kind && $time >= $from && $time < $to} {
            return $time
        }
    }
    return ""
}

# Value of a signal at a time, linearly between samples
proc seq::value_at {times values time} {
    set count [llength $times]
    if {$time <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    for {set k 1} {$k < $count} {incr k} {
        set t1 [lindex $times $k]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$k - 1}]]
            set v0 [lindex $values [expr {$k - 1}]]
            set v1 [lindex $values $k]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# Check a wake from EN rising at t_en
# counts: dict of amp, pass, pgood cycles after the previous output, and
# sync, the most cycles from EN to bias_en. Returns {ok message}.
proc seq::check_wake {table threshold period t_en t_end counts} {
    variable cycle_tolerance
    set times [dict get $table time]
    set rises {}
    foreach output {bias_en amp_en pass_en pgood} {
        set edges [edges $times [dict get $table $output] $threshold]
        set rise [first_edge $edges rise $t_en $t_end]
        if {$rise eq ""} {
            return [list 0 "$output does not rise between [us $t_en] and [us $t_end] us"]
        }
        lappend rises $rise
    }
    lassign $rises bias amp pass pgood
    set sync_cycles [expr {($bias - $t_en) / $period}]
    if {$sync_cycles <= 0 || $sync_cycles > [dict get $counts sync] + $cycle_tolerance} {
        return [list 0 [format "bias_en %.2f cycles after EN, not within %d" \
            $sync_cycles [dict get $counts sync]]]
    }
    foreach {name start end} [list amp $bias $amp pass $amp $pass pgood $pass $pgood] {
        set cycles [expr {($end - $start) / $period}]
        set expected [dict get $counts $name]
        if {abs($cycles - $expected) > $cycle_tolerance} {
            return [list 0 [format "%s %.2f cycles after the output before it, not %d" \
                $name $cycles $expected]]
        }
    }
    return [list 1 [format "bias %.2f, amp %.2f, pass %.2f, pgood %.2f us" \
        [us $bias] [us $amp] [us $pass] [us $pgood]]]
}

# Check that every output is low within clear_time of t_fall, and stays low
# until t_end
proc seq::check_clear {table threshold t_fall t_end} {
    variable clear_time
    variable outputs
    set times [dict get $table time]
    set t_low [expr {$t_fall + $clear_time}]
    foreach output $outputs {
        set values [dict get $table $output]
        if {[value_at $times $values $t_low] > $threshold} {
            return [list 0 "$output is still high [us $clear_time] us after EN falls"]
        }
        set edges [edges $times $values $threshold]
        set rise [first_edge $edges rise $t_low $t_end]
        if {$rise ne ""} {
            return [list 0 "$output rises again at [us $rise] us with EN low"]
        }
    }
    return [list 1 "every output low by [us $t_low] us"]
}

# Check that no output rises in [from, to) and that every one is low there
proc seq::check_quiet {table threshold from to} {
    variable outputs
    set times [dict get $table time]
    foreach output $outputs {
        set values [dict get $table $output]
        if {[value_at $times $values $from] > $threshold} {
            return [list 0 "$output is high at [us $from] us"]
        }
        set rise [first_edge [edges $times $values $threshold] rise $from $to]
        if {$rise ne ""} {
            return [list 0 "$output rises at [us $rise] us"]
        }
    }
    return [list 1 "no output rises from [us $from] to [us $to] us"]
}

# Check pgood => pass_en => amp_en => bias_en at every sample, and that
# each register output implies bias_en
# A violation that lasts less than skew_time is taken as buffer skew.
proc seq::check_nesting {table threshold} {
    variable skew_time
    variable register
    set times [dict get $table time]
    set pairs {pgood pass_en pass_en amp_en amp_en bias_en}
    foreach output $register {
        lappend pairs $output bias_en
    }
    foreach {inner outer} $pairs {
        set start ""
        foreach time $times a [dict get $table $inner] b [dict get $table $outer] {
            set bad [expr {$a > $threshold && $b <= $threshold}]
            if {$bad && $start eq ""} {
                set start $time
            } elseif {!$bad && $start ne ""} {
                if {$time - $start > $skew_time} {
                    return [list 0 "$inner high with $outer low from [us $start] to [us $time] us"]
                }
                set start ""
            }
        }
        if {$start ne "" && [lindex $times end] - $start > $skew_time} {
            return [list 0 "$inner high with $outer low from [us $start] us to the end"]
        }
    }
    return [list 1 "every output implies the one before it"]
}

# Check that the register takes its code on the first gated edge after
# bias_en and holds it until t_end
# code: the expected level of each register output, ref_en first, as a
# string of 0 and 1. Returns {ok message}.
proc seq::check_register {table threshold period t_en t_end code} {
    variable cycle_tolerance
    variable register
    if {![regexp {^[01]+$} $code] || [string length $code] != [llength $register]} {
        error "code '$code' is not [llength $register] bits"
    }
    set times [dict get $table time]
    set bias [first_edge [edges $times [dict get $table bias_en] $threshold] rise $t_en $t_end]
    if {$bias eq ""} {
        return [list 0 "bias_en does not rise between [us $t_en] and [us $t_end] us"]
    }
    foreach output $register level [split $code ""] {
        set values [dict get $table $output]
        if {[value_at $times $values $t_en] > $threshold} {
            return [list 0 "$output is high when EN rises at [us $t_en] us"]
        }
        set edges [edges $times $values $threshold]
        set rise [first_edge $edges rise $t_en $t_end]
        if {!$level} {
            if {$rise ne ""} {
                return [list 0 "$output rises at [us $rise] us with its input low at the sample"]
            }
            continue
        }
        if {$rise eq ""} {
            return [list 0 "$output does not rise between [us $t_en] and [us $t_end] us"]
        }
        set cycles [expr {($rise - $bias) / $period}]
        if {abs($cycles - 1) > $cycle_tolerance} {
            return [list 0 [format "%s rises %.2f cycles after bias_en, not 1" $output $cycles]]
        }
        set fall [first_edge $edges fall $rise $t_end]
        if {$fall ne ""} {
            return [list 0 "$output falls at [us $fall] us while EN is high"]
        }
    }
    return [list 1 "code $code taken at [us [expr {$bias + $period}]] us, held to [us $t_end] us"]
}

# Check that a signal lies within a band at a time
proc seq::check_band {table signal time low high} {
    set value [value_at [dict get $table time] [dict get $table $signal] $time]
    set ok [expr {$value >= $low && $value <= $high}]
    list $ok [format "%s = %.4f at %.2f us (%.4f to %.4f)" $signal $value [us $time] $low $high]
}

# Time of the first rise of a signal within [from, to), or an error
proc seq::rise_time {table signal threshold from to} {
    set edges [edges [dict get $table time] [dict get $table $signal] $threshold]
    set rise [first_edge $edges rise $from $to]
    if {$rise eq ""} {
        error "$signal does not rise between [us $from] and [us $to] us"
    }
    return $rise
}

proc seq::us {seconds} {
    format %.3f [expr {$seconds * 1e6}]
}
