# Trim search tests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches trim_search.tcl]
set cases [file join $root tests cases trim]

# read a table of 64 codes and their values
proc table {name} {
    set values [dict create]
    foreach line [split [string trim [read_text [file join $::cases $name.table]]] "\n"] {
        dict set values [lindex $line 0] [lindex $line 1]
    }
    if {[dict size $values] != 64} {
        error "table $name has [dict size $values] codes"
    }
    return $values
}

# a table's value at a code, counting the points asked
proc lookup {values code} {
    incr ::asked
    dict get $values $code
}

proc search {values target {direction 1}} {
    set ::asked 0
    dict get [trim::search [list lookup $values] $target $direction] code
}

# the nearest code by asking every code
proc oracle {values target} {
    trim::nearest $values $target
}

# every target across a table: the search agrees with the oracle, and the most points it asked
proc sweep {values direction} {
    set all [dict values $values]
    set low [expr {[tcl::mathfunc::min {*}$all] - 0.005}]
    set high [expr {[tcl::mathfunc::max {*}$all] + 0.005}]
    set misses {}
    set most 0
    for {set target $low} {$target <= $high} {set target [expr {$target + 0.00037}]} {
        set ::asked 0
        set found [dict get [trim::search [list lookup $values] $target $direction] code]
        set most [expr {max($most, $::asked)}]
        set expected [oracle $values $target]
        set margin [expr {abs(abs([dict get $values $found] - $target) - abs([dict get $values $expected] - $target))}]
        if {$found != $expected && $margin > 1e-9} {
            lappend misses [format %.5f $target]:$found/$expected
        }
    }
    list $misses $most
}

# code to pin levels
puts "trim: pin levels"
equal "nominal code" {trim::levels 32 1.8} {1.8 0 0 0 0 0}
equal "code 37, MSB first" {trim::levels 37 1.65} {1.65 0 0 1.65 0 1.65}
equal "code 1 is TRIM0 alone" {trim::levels 1 1.8} {0 0 0 0 0 1.8}
equal "highest code" {trim::levels 63 1.95} {1.95 1.95 1.95 1.95 1.95 1.95}
equal "lowest code" {trim::levels 0 1.8} {0 0 0 0 0 0}
refuses "code above the range" {trim::levels 64 1.8} "*not 0..63*"
refuses "negative code" {trim::levels -1 1.8} "*not 0..63*"
refuses "garbled code" {trim::levels 3x 1.8} "*not 0..63*"

# rising table
puts "trim: rising table"
set rising [table increasing]
equal "mid-range best" {search $rising 1.4} 45
report "mid-range in 7 points" [expr {$asked <= 7}] "asked $asked"
equal "best next to code 0" {search $rising 1.2521} 1
equal "best at code 0" {search $rising 1.2483} 0
equal "target below the range" {search $rising 1.20} 0
equal "best next to code 63" {search $rising 1.4581} 62
equal "best at code 63" {search $rising 1.4615} 63
equal "target above the range" {search $rising 1.60} 63
lassign [sweep $rising 1] misses most
equal "rising sweep agrees with every code asked" {set misses} {}
report "rising sweep asks at most 7 points" [expr {$most <= 7}] "asked $most"
refuses "rising table searched as falling" {search $rising 1.4 -1} "*does not fall*"

# falling table
puts "trim: falling table"
set falling [table decreasing]
equal "falling mid-range best" {search $falling 1.4 -1} 42
equal "falling best at code 0" {search $falling 1.5529 -1} 0
equal "falling best next to code 0" {search $falling 1.5491 -1} 1
equal "falling best at code 63" {search $falling 1.3268 -1} 63
equal "falling best next to code 63" {search $falling 1.3300 -1} 62
equal "falling target below the range" {search $falling 1.30 -1} 63
lassign [sweep $falling -1] misses most
equal "falling sweep agrees with every code asked" {set misses} {}
report "falling sweep asks at most 7 points" [expr {$most <= 7}] "asked $most"
refuses "falling table searched as rising" {search $falling 1.4 1} "*does not rise*"

# A step back at the MSB carry: code 32 lies below code 31, so the bisection
# brackets 1.4 V between 32 and 33, while 31 is nearest.
puts "trim: non-monotone step at the MSB carry"
set carry [table carry]
equal "carry: the code below the carry" {search $carry 1.4} 31
report "carry: within 8 points" [expr {$asked <= 8}] "asked $asked"
lassign [sweep $carry 1] misses most
equal "carry sweep agrees with every code asked" {set misses} {}
report "carry sweep asks at most 8 points" [expr {$most <= 8}] "asked $most"

# values that are not numbers
proc garbled {code} {
    expr {$code == 48 ? "1.4x" : 1.3 + 0.003*$code}
}
refuses "garbled value" {trim::search garbled 1.4} "*code 48 gave '1.4x'*"
refuses "garbled target" {trim::search garbled 1.4V} "*not a number*"
refuses "no direction" {trim::search garbled 1.4 0} "*direction*"

# started state
puts "trim: started state"
equal "started and regulating" {trim::started 0.5 1.402} 1
refuses "reference at zero" {trim::started 0.02 0.055} "*has not started*"
refuses "reference too high" {trim::started 0.65 1.82} "*outside 0.4 to 0.6*"
refuses "not regulating" {trim::started 0.5 1.25} "*not regulating*"
refuses "garbled VBG" {trim::started abc 1.4} "*VBG is 'abc'*"

# figures: held code at 27, -40 and 105 C, then the nominal code at 27 C
puts "trim: figures"
proc point {vout vbg} {
    dict create vout $vout vbg $vbg
}
proc figure {figures name} {
    dict get $figures $name
}
set nominal [point 1.3916 0.49]
set held [list [point 1.4014 0.5] [point 1.3930 0.4990] [point 1.4056 0.5005]]
set figures [trim::figures $held $nominal {0.0035 -0.0034} 1.4]
near "error at 27 C" {figure $figures vout_err_27c_pct} 0.1 1e-9
near "error at -40 C" {figure $figures vout_err_m40c_pct} -0.5 1e-9
near "error at 105 C" {figure $figures vout_err_105c_pct} 0.4 1e-9
near "worst is the cold one" {figure $figures vout_err_pct} -0.5 1e-9
set swapped [trim::figures [list [point 1.4014 0.5] [point 1.4056 0.5005] [point 1.3930 0.4990]] $nominal {} 1.4]
near "worst, cold and hot swapped" {figure $swapped vout_err_pct} -0.5 1e-9
set hot [trim::figures [list [point 1.4014 0.5] [point 1.3930 0.4990] [point 1.4084 0.5005]] $nominal {} 1.4]
near "worst is the hot one" {figure $hot vout_err_pct} 0.6 1e-9
set room [trim::figures [list [point 1.3888 0.5] [point 1.3930 0.4990] [point 1.4056 0.5005]] $nominal {} 1.4]
near "worst is the one at 27 C" {figure $room vout_err_pct} -0.8 1e-9
near "reference's own error" {figure $figures ref_err_pct} -2.0 1e-9
near "regulator's own error" {figure $figures core_err_pct} [expr {100.0*(1.3916/1.372 - 1)}] 1e-9
near "untrimmed error" {figure $figures untrimmed_err_pct} -0.6 1e-9
near "larger step given first" {figure $figures step_pct} 0.25 1e-9
near "larger step given second" {figure [trim::figures $held $nominal {0.0030 -0.0036} 1.4] step_pct} [expr {100.0*0.0036/1.4}] 1e-9
report "no step without neighbours" [expr {![dict exists $swapped step_pct]}] "step_pct printed"
near "VBG's box" {figure $figures vbg_box_pct} 0.3 1e-9
set drift [expr {100.0*(1.3930/(2.8*0.4990) - 1) - 100.0*(1.4014/1.4 - 1)}]
near "regulator's drift, the cold one larger" {figure $figures core_drift_pct} $drift 1e-9
near "regulator's drift, the hot one larger" {figure $swapped core_drift_pct} $drift 1e-9
refuses "two temperatures only" {trim::figures [lrange $held 0 1] $nominal {} 1.4} "*three temperatures*"

# a whole run on a made-up sample: the rising table at 27 C, 0.3 % lower at
# -40 C, 0.2 % higher at 105 C, the regulator 0.4 % above 2.8 times VBG
puts "trim: one run"
proc sample {values code temperature} {
    set shift [dict get {27 1.0 -40 0.997 105 1.002} $temperature]
    set vout [expr {[dict get $values $code]*$shift}]
    dict create vout $vout vbg [expr {$vout/(2.8*1.004)}]
}
set result [trim::run [list sample $rising]]
equal "run picks the mid-range best" {dict get $result code} 45
report "run asks at most 9 points" [expr {[dict get $result points] <= 9}] "asked [dict get $result points]"
set figures [dict get $result figures]
set room [expr {100.0*([dict get $rising 45]/1.4 - 1)}]
near "run's error at 27 C" {figure $figures vout_err_27c_pct} $room 1e-9
near "run's error at -40 C" {figure $figures vout_err_m40c_pct} [expr {100.0*([dict get $rising 45]*0.997/1.4 - 1)}] 1e-9
near "run's error at 105 C" {figure $figures vout_err_105c_pct} [expr {100.0*([dict get $rising 45]*1.002/1.4 - 1)}] 1e-9
near "run's worst is the hot one" {figure $figures vout_err_pct} [expr {100.0*([dict get $rising 45]*1.002/1.4 - 1)}] 1e-9
near "run's regulator error" {figure $figures core_err_pct} 0.4 1e-9
near "run's untrimmed error" {figure $figures untrimmed_err_pct} [expr {100.0*([dict get $rising 32]/1.4 - 1)}] 1e-9

# a run that meets a point off its started state
proc stalled {values code temperature} {
    set point [sample $values $code $temperature]
    if {$code == 48} {
        dict set point vbg 0.003
        dict set point vout 0.008
    }
    return $point
}
refuses "run with a reference at zero" {trim::run [list stalled $rising]} "code 48 at 27 C: *has not started*"
proc hot_dropout {values code temperature} {
    set point [sample $values $code $temperature]
    if {$temperature == 105} {
        dict set point vout 1.30
    }
    return $point
}
refuses "run that stops regulating when hot" {trim::run [list hot_dropout $rising]} "code 45 at 105 C: *not regulating*"
proc no_vbg {values code temperature} {
    dict remove [sample $values $code $temperature] vbg
}
refuses "run without VBG" {trim::run [list no_vbg $rising]} "*gave no vbg*"

# ngspice's output
puts "trim: ngspice output"
set good [read_text [file join $cases point_good.txt]]
near "VOUT read" {dict get [trim::printed $good {v(vout) v(vbg)}] v(vout)} 1.4000410905 1e-12
near "VBG read" {dict get [trim::printed $good {v(vout) v(vbg)}] v(vbg)} 0.499984875 1e-12
equal "no failure in a good point" {trim::failure $good} ""
refuses "garbled VOUT" {trim::printed [read_text [file join $cases point_garbled.txt]] {v(vout) v(vbg)}} "*v(vout) printed as '1.40004l0905e+00'*"
refuses "missing VOUT" {trim::printed [read_text [file join $cases point_missing.txt]] {v(vout) v(vbg)}} "no value of v(vout)*"
refuses "empty output" {trim::printed "" {v(vout)}} "no value of v(vout)*"
refuses "VOUT printed twice" {trim::printed "$good$good" {v(vout)}} "*printed 2 times*"
set aborted [read_text [file join $cases point_aborted.txt]]
equal "aborted op" {trim::failure $aborted} "Error: Transient op failed, timestep too small"
refuses "aborted op has no VOUT" {trim::printed $aborted {v(vout) v(vbg)}} "no value of v(vout)*"
equal "netlist that does not load" {trim::failure [read_text [file join $cases load_failed.txt]]} "Error on line 31460 or its substitute:"

# the bench refuses missing inputs
puts "trim: bench inputs"
set scratch [file join $root build tests trim]
file delete -force $scratch
file mkdir $scratch
proc must_fail {name settings pattern} {
    global root env
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        unset -nocomplain env($variable)
    }
    foreach {variable value} $settings {
        set env($variable) $value
    }
    set status [catch {exec tclsh [file join $root benches trim.tcl] 2>@1} output]
    foreach {variable value} $settings {
        unset env($variable)
    }
    report $name [expr {$status && [string match $pattern $output]}] "exit status $status, output: [string range $output 0 300]"
}
set header [file join $scratch header.spice]
write_text $header "* header\n.param vdd=1.8\n"
set netlist [file join $scratch cells.spice]
write_text $netlist ".subckt ldo_bias VIN VSS EN IB_EA IB_CS IB_AFB IB_SRE\n.ends ldo_bias\n"
must_fail "no environment" {} "*SIGNOFF_HEADER is not set*"
must_fail "no header file" [list SIGNOFF_HEADER [file join $scratch absent.spice] SIGNOFF_NETLIST $netlist \
    SIGNOFF_DIR $scratch SIGNOFF_VDD 1.8] "*no file*absent.spice*"
must_fail "netlist without ldo_ref" [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
    SIGNOFF_DIR $scratch SIGNOFF_VDD 1.8] "*netlist has no ldo_ref*"
must_fail "garbled supply" [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
    SIGNOFF_DIR $scratch SIGNOFF_VDD 1.8V] "*SIGNOFF_VDD is '1.8V'*"

finish
