# Sequencer check tests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches seq_checks.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests seq_checks]
file delete -force $scratch
file mkdir $scratch

set vdd 1.8
set threshold 0.9
set period 1e-6
set counts [dict create sync 3 amp 3 pass 2 pgood 19]

# Build a table of logic levels from rise and fall times (us)
# Each signal is a list of {time level} steps; samples every step_ns, with
# 1 ns edges, so a crossing falls half a nanosecond after its step.
proc logic_table {signals end_us {step_ns 50}} {
    global vdd
    set times {}
    set table [dict create]
    set instants {}
    for {set t 0.0} {$t <= $end_us * 1000.0} {set t [expr {$t + $step_ns}]} {
        lappend instants $t
    }
    dict for {name steps} $signals {
        foreach {time level} $steps {
            lappend instants [expr {$time * 1000.0}] [expr {$time * 1000.0 + 1.0}]
        }
    }
    set instants [lsort -real -unique $instants]
    foreach t $instants {
        lappend times [expr {$t * 1e-9}]
    }
    dict set table time $times
    dict for {name steps} $signals {
        set values {}
        foreach t $instants {
            set level 0.0
            foreach {time to} $steps {
                set start [expr {$time * 1000.0}]
                if {$t >= $start + 1.0} {
                    set level [expr {$to * $vdd}]
                } elseif {$t > $start} {
                    set level [expr {$level + ($to * $vdd - $level) * ($t - $start)}]
                }
            }
            lappend values $level
        }
        dict set table $name $values
    }
    return $table
}

# a wake from EN at 2 us, as the RTL's counts give it
# The register takes the code 1010110 on the edge after bias_en.
proc wake_signals {{bias 3.5} {amp 6.5} {pass 8.5} {pgood 27.5} {fall 32.0}} {
    set signals [dict create en [list 2.0 1 $fall 0] bias_en [list $bias 1 $fall 0] \
        amp_en [list $amp 1 $fall 0] pass_en [list $pass 1 $fall 0] \
        pgood [list $pgood 1 $fall 0]]
    register_signals signals 1010110 [expr {$bias + 1.0}] $fall
    return $signals
}

# Set the register outputs of a signal dict to a code from sample to fall
proc register_signals {name code sample fall} {
    upvar 1 $name signals
    foreach output $seq::register level [split $code ""] {
        dict set signals $output [expr {$level ? [list $sample 1 $fall 0] : {}}]
    }
}

proc verdict {result} {
    lindex $result 0
}

puts "seq_checks tests: edges"
set ramp [dict create time {0 1e-6 2e-6} value {0 1.8 0}]
equal "rising crossing at half the ramp" {
    format %.3g [lindex [seq::edges [dict get $ramp time] [dict get $ramp value] 0.9] 0 0]
} 5e-07
equal "falling crossing and its sign" {
    set edge [lindex [seq::edges [dict get $ramp time] [dict get $ramp value] 0.9] 1]
    list [format %.3g [lindex $edge 0]] [lindex $edge 1]
} {1.5e-06 fall}
equal "first rise in a window skips an earlier one" {
    seq::first_edge {{1 rise} {2 fall} {3 rise}} rise 1.5 5
} 3
equal "no rise in a window" {seq::first_edge {{1 rise} {2 fall}} rise 1.5 5} ""

puts "seq_checks tests: wake"
set good [logic_table [wake_signals] 35]
equal "a wake with the RTL's counts" {verdict [seq::check_wake $good $threshold $period 2e-6 32e-6 $counts]} 1
equal "amp_en one cycle late" {
    verdict [seq::check_wake [logic_table [wake_signals 3.5 7.5 9.5 28.5] 35] \
        $threshold $period 2e-6 32e-6 $counts]
} 0
equal "pgood two cycles early" {
    verdict [seq::check_wake [logic_table [wake_signals 3.5 6.5 8.5 25.5] 35] \
        $threshold $period 2e-6 32e-6 $counts]
} 0
equal "pass_en and pgood exchanged" {
    verdict [seq::check_wake [logic_table [wake_signals 3.5 6.5 27.5 8.5] 35] \
        $threshold $period 2e-6 32e-6 $counts]
} 0
equal "bias_en four cycles after EN" {
    verdict [seq::check_wake [logic_table [wake_signals 6.0 9.0 11.0 30.0] 35] \
        $threshold $period 2e-6 32e-6 $counts]
} 0
equal "pgood missing" {
    verdict [seq::check_wake [logic_table [wake_signals 3.5 6.5 8.5 40.0] 35] \
        $threshold $period 2e-6 32e-6 $counts]
} 0
equal "the amp_en message gives its cycles" {
    lindex [seq::check_wake [logic_table [wake_signals 3.5 7.5 9.5 28.5] 35] \
        $threshold $period 2e-6 32e-6 $counts] 1
} "amp 4.00 cycles after the output before it, not 3"

puts "seq_checks tests: clear and quiet"
equal "every output low after EN falls" {verdict [seq::check_clear $good $threshold 32e-6 35e-6]} 1
set late [wake_signals]
dict set late pgood {27.5 1 32.2 0}
equal "pgood 200 ns after EN" {
    verdict [seq::check_clear [logic_table $late 35] $threshold 32e-6 35e-6]
} 0
set again [wake_signals]
dict set again amp_en {6.5 1 32.0 0 33.0 1}
equal "amp_en rises again with EN low" {
    verdict [seq::check_clear [logic_table $again 35] $threshold 32e-6 35e-6]
} 0
equal "quiet before EN" {verdict [seq::check_quiet $good $threshold 0 2e-6]} 1
equal "bias_en rises in a quiet window" {verdict [seq::check_quiet $good $threshold 2e-6 5e-6]} 0
equal "an output already high" {verdict [seq::check_quiet $good $threshold 10e-6 12e-6]} 0

puts "seq_checks tests: nesting"
equal "a wake nests" {verdict [seq::check_nesting $good $threshold]} 1
set skew [wake_signals]
dict set skew amp_en {6.5 1 31.99 0}
equal "amp_en 10 ns before pass_en on EN falling" {
    verdict [seq::check_nesting [logic_table $skew 35 5] $threshold]
} 1
set skew [wake_signals]
dict set skew amp_en {6.5 1 31.9 0}
equal "amp_en 100 ns before pass_en on EN falling" {
    verdict [seq::check_nesting [logic_table $skew 35 5] $threshold]
} 0
set inverted [wake_signals]
dict set inverted pgood {8.0 1 32.0 0}
equal "pgood before pass_en" {verdict [seq::check_nesting [logic_table $inverted 35] $threshold]} 0
set inverted [wake_signals]
dict set inverted amp_en {6.5 1 20.0 0}
equal "amp_en low under pass_en" {verdict [seq::check_nesting [logic_table $inverted 35] $threshold]} 0

puts "seq_checks tests: register"
set code 1010110
equal "the code on the edge after bias_en" {
    verdict [seq::check_register $good $threshold $period 2e-6 32e-6 $code]
} 1
equal "the register's message" {
    lindex [seq::check_register $good $threshold $period 2e-6 32e-6 $code] 1
} "code 1010110 taken at 4.501 us, held to 32.000 us"
set early [wake_signals]
register_signals early $code 3.5 32.0
equal "the code taken with bias_en" {
    verdict [seq::check_register [logic_table $early 35] $threshold $period 2e-6 32e-6 $code]
} 0
set late [wake_signals]
register_signals late $code 5.5 32.0
equal "the code taken one edge late" {
    verdict [seq::check_register [logic_table $late 35] $threshold $period 2e-6 32e-6 $code]
} 0
equal "a bit low where the code is high" {
    verdict [seq::check_register $good $threshold $period 2e-6 32e-6 1110110]
} 0
equal "a bit high where the code is low" {
    verdict [seq::check_register $good $threshold $period 2e-6 32e-6 0010110]
} 0
set dropped [wake_signals]
dict set dropped ref_trim4 {4.5 1 20.0 0}
equal "a bit that falls while EN is high" {
    verdict [seq::check_register [logic_table $dropped 35] $threshold $period 2e-6 32e-6 $code]
} 0
set stale [wake_signals]
dict set stale ref_trim1 {1.0 1 32.0 0}
equal "a bit already high when EN rises" {
    verdict [seq::check_register [logic_table $stale 35] $threshold $period 2e-6 32e-6 $code]
} 0
equal "no bias_en in the window" {
    verdict [seq::check_register $good $threshold $period 4e-6 32e-6 $code]
} 0
refuses "a code of six bits" {seq::check_register $good $threshold $period 2e-6 32e-6 101011} "*not 7 bits*"
refuses "a code that is not binary" {
    seq::check_register $good $threshold $period 2e-6 32e-6 10102x0
} "*not 7 bits*"
set kept [wake_signals]
dict set kept ref_trim3 {4.5 1 32.3 0}
equal "a register bit kept 300 ns after EN falls" {
    verdict [seq::check_clear [logic_table $kept 35] $threshold 32e-6 35e-6]
} 0
set unnested [wake_signals]
dict set unnested ref_en {4.5 1 33.0 0}
equal "ref_en high with bias_en low" {
    verdict [seq::check_nesting [logic_table $unnested 35] $threshold]
} 0

puts "seq_checks tests: band and rise time"
set level [dict create time {0 1e-6 2e-6} vout {1.0 1.4 1.5}]
equal "inside the band" {verdict [seq::check_band $level vout 1e-6 1.372 1.428]} 1
equal "above the band" {verdict [seq::check_band $level vout 2e-6 1.372 1.428]} 0
equal "below the band" {verdict [seq::check_band $level vout 0.5e-6 1.372 1.428]} 0
near "pgood rise time" {seq::rise_time $good pgood $threshold 2e-6 32e-6} 27.5005e-6 1e-9
refuses "no pgood rise" {seq::rise_time $good pgood $threshold 28e-6 32e-6} "*does not rise*"

puts "seq_checks tests: tables"
set path [file join $scratch good.txt]
write_text $path " time v(en) v(pgood)\n 0 0 0\n 1e-6 1.8 0\n 2e-6 1.8 1.8\n"
equal "read a wrdata table" {
    set table [seq::read_table $path]
    list [dict keys $table] [dict get $table pgood]
} {{time en pgood} {0 0 1.8}}
refuses "missing table" {seq::read_table [file join $scratch absent.txt]} "*no table*"
write_text [file join $scratch garbled.txt] " time v(en)\n 0 0\n 1e-6 1.8x\n 2e-6 0\n"
refuses "garbled number" {seq::read_table [file join $scratch garbled.txt]} "*not a number*"
write_text [file join $scratch short.txt] " time v(en)\n 0 0\n 1e-6\n 2e-6 0\n"
refuses "short row" {seq::read_table [file join $scratch short.txt]} "*has 1 values*"
write_text [file join $scratch notime.txt] " v(en) v(pgood)\n 0 0\n 1 1\n 2 2\n"
refuses "no time column" {seq::read_table [file join $scratch notime.txt]} "*time column*"

puts "seq_checks tests: bench runner"
set saved [array get env SIGNOFF_*]
foreach name [array names env SIGNOFF_*] {
    unset env($name)
}
set status [catch {exec tclsh [file join $root benches seq_bench.tcl] 2>@1} message]
report "runner refuses to run outside signoff" [expr {$status && [string match "*SIGNOFF_DIR is not set*" $message]}] $message
array set env $saved

finish
