# Model records: supply rejection, load-step family, line step

set usage "usage: tclsh benches/model_records.tcl psr|loadsteps|linestep PARAMETERS\n       tclsh benches/model_records.tcl sheet-psr|sheet-line CORE_RUNS MODEL_RUNS CORNER..."
set record [lindex $argv 0]
if {$record in {psr loadsteps linestep} && [llength $argv] == 2} {
    set parameters [file normalize [lindex $argv 1]]
    set needed [list $parameters]
} elseif {$record in {sheet-psr sheet-line} && [llength $argv] >= 4} {
    lassign $argv - core_runs model_runs
    set corners [lrange $argv 3 end]
    set needed {}
} else {
    puts $usage
    exit 1
}
set root [pwd]
set osdi [file join $root build model tahr_ldo.osdi]
set folder [file join $root build records model]
set plots [file join $root doc plots]
foreach path [concat $needed [list $osdi]] {
    if {![file readable $path]} {
        puts "model records: $path is missing"
        exit 1
    }
}
file mkdir $folder $plots
set vdd 1.8

# fill a template, run it in the record folder, and return its echoed figures
proc simulate {template name substitutions} {
    global root folder parameters osdi vdd
    set handle [open [file join $root benches model $template.sp]]
    set text [string map [concat [list @PARAMETERS@ $parameters @OSDI@ $osdi @VDD@ $vdd @NAME@ $name] $substitutions] [read $handle]]
    close $handle
    if {[regexp {@[A-Z_]+@} $text left]} {
        error "deck $name: $left is not filled in"
    }
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    set failed [catch {
        cd $folder
        exec ngspice -b $deck 2>@1
    } output]
    cd $root
    set handle [open [file join $folder $name.log] w]
    puts -nonewline $handle $output
    close $handle
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small|failed!$} $line]} {
            error "deck $name: [string trim $line]"
        }
    }
    if {$failed || ![regexp -line {^record_done = 1} $output]} {
        error "deck $name did not finish (see $folder/$name.log)"
    }
    set figures [dict create]
    foreach {all key value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} $output] {
        if {[string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# the one run folder of a bench at a corner and point, from a signoff sim --out folder
proc run_folder {runs bench corner point} {
    set found [glob -nocomplain -types d [file join $runs spec $bench ${corner}_$point*]]
    if {[llength $found] != 1} {
        error "[llength $found] run folders of $bench at $corner, $point under $runs"
    }
    lindex $found 0
}

# a corner's fitted model card and its supply, from the model bench's run folder
proc corner_model {runs corner} {
    set card [file normalize [file join $runs spec model $corner tahr_ldo_fit.spice]]
    set header [file join $runs spec model $corner header.spice]
    foreach path [list $card $header] {
        if {![file readable $path]} {
            error "no $path: run the model bench at $corner first"
        }
    }
    set handle [open $header]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param vdd=(\S+)\s*$} $text -> supply] || ![string is double -strict $supply]} {
        error "$header gives no supply"
    }
    list $card $supply
}

proc plot {name lines} {
    global folder
    set script [file join $folder $name.gp]
    set handle [open $script w]
    puts $handle [join $lines "\n"]
    close $handle
    exec gnuplot $script
    puts "model records: wrote doc/plots/$name.png"
}

set status [catch {
    switch $record {
        psr {
            # 0.1 and 10 mA, 10 and 100 pF
            set curves {}
            foreach load {0.1m 10m} {
                foreach cload {10p 100p} {
                    set name psr_${load}_$cload
                    set figures [simulate psr $name [list @LOAD@ $load @CLOAD@ $cload]]
                    puts [format "psr %5s %5s: %7.1f dB at 1 kHz, %7.1f dB at 100 kHz, %7.1f dB at 1 MHz, worst %6.1f dB" $load $cload \
                        [dict get $figures psr_1khz_db] [dict get $figures psr_100khz_db] [dict get $figures psr_1mhz_db] [dict get $figures psr_worst_db]]
                    lappend curves "'$folder/$name.data' using 1:2 with lines title '$load A, $cload F'"
                }
            }
            plot model_psr [list \
                "set terminal pngcairo size 640,400 font 'sans,9'" \
                "set output '$plots/model_psr.png'" \
                "set title 'Supply to output, model at tt, 1.8 V' noenhanced" \
                "set logscale x" "set grid" "set xlabel 'frequency (Hz)'" "set ylabel 'VOUT/VIN (dB)'" \
                "set key bottom right noenhanced" \
                "plot [join $curves {, }]"]
        }
        loadsteps {
            # 0.1 mA to each load and back, each edge, each capacitance
            set curves {}
            foreach cload {10p 100p} {
                foreach load {1m 5m 10m} {
                    foreach edge {100n 1u 10u} {
                        set seconds [dict get {100n 100e-9 1u 1e-6 10u 10e-6} $edge]
                        set name step_${load}_${edge}_$cload
                        set figures [simulate loadstep $name [list @LOAD@ $load @CLOAD@ $cload \
                            @RISE_END@ [expr {20e-6 + $seconds}] @FALL_END@ [expr {80e-6 + $seconds}]]]
                        puts [format "load step 0.1 -> %3s A, edge %4s, %4s F: undershoot %6.1f mV, overshoot %6.1f mV" \
                            $load $edge $cload [dict get $figures undershoot_mv] [dict get $figures overshoot_mv]]
                        if {$load eq "10m" && $cload eq "100p"} {
                            lappend curves "'$folder/$name.data' using (\$1*1e6):2 with lines title 'edge $edge'"
                        }
                    }
                }
            }
            plot model_loadsteps [list \
                "set terminal pngcairo size 640,400 font 'sans,9'" \
                "set output '$plots/model_loadsteps.png'" \
                "set title 'VOUT, 0.1 -> 10 -> 0.1 mA into 100 pF, model at tt, 1.8 V' noenhanced" \
                "set grid" "set xlabel 'time (us)'" "set ylabel 'VOUT (V)'" "set xrange \[15:110\]" \
                "set key bottom right noenhanced" \
                "plot [join $curves {, }]"]
        }
        linestep {
            # 1.65 -> 1.95 -> 1.65 V in 1 us, light and full load
            set curves {}
            foreach load {1m 10m} {
                set name line_$load
                set figures [simulate linestep $name [list @LOAD@ $load @CLOAD@ 100p]]
                puts [format "line step at %3s A, 100 pF: %6.2f mV up, %6.2f mV down, %6.3f mV between the supply ends" $load \
                    [dict get $figures line_rise_mv] [dict get $figures line_dip_mv] [dict get $figures line_shift_mv]]
                lappend curves "'$folder/$name.data' using (\$1*1e6):2 with lines title '$load A'"
            }
            plot model_linestep [list \
                "set terminal pngcairo size 640,400 font 'sans,9'" \
                "set output '$plots/model_linestep.png'" \
                "set title 'VOUT, VIN 1.65 -> 1.95 -> 1.65 V in 1 us, 100 pF, model at tt' noenhanced" \
                "set grid" "set xlabel 'time (us)'" "set ylabel 'VOUT (V)'" "set xrange \[8:50\]" \
                "set key bottom right noenhanced" \
                "plot [join $curves {, }]"]
        }
        sheet-psr {
            # VOUT/VIN at 10 mA into 100 pF, transistors and model, at each corner
            set curves {}
            foreach corner $corners {
                set data [file join [run_folder $core_runs psr $corner cload_100p_iload_10m] psr.data]
                if {![file readable $data]} {
                    error "no $data: run the psr bench with plot=1"
                }
                lappend curves "'$data' every ::1 using 1:2 with lines lw 2 title 'transistors, $corner'"
                lassign [corner_model $model_runs $corner] parameters vdd
                set figures [simulate psr sheet_psr_$corner [list @LOAD@ 10m @CLOAD@ 100p]]
                puts [format "model psr at %s, %.2f V: %7.1f dB at 100 kHz" $corner $vdd [dict get $figures psr_100khz_db]]
                lappend curves "'$folder/sheet_psr_$corner.data' using 1:2 with lines dt 2 title 'model, $corner'"
            }
            plot supply_psr [list \
                "set terminal pngcairo size 640,400 font 'sans,9'" \
                "set output '$plots/supply_psr.png'" \
                "set title 'Supply to output, 10 mA into 100 pF: extracted core and model' noenhanced" \
                "set logscale x" "set grid" "set xlabel 'frequency (Hz)'" "set ylabel 'VOUT/VIN (dB)'" \
                "set key bottom right noenhanced" \
                "plot [join $curves {, }]"]
        }
        sheet-line {
            # VOUT on 1.65 -> 1.95 -> 1.65 V in 1 us at 10 mA into 100 pF, at each corner
            set curves {}
            foreach corner $corners {
                set data [file join [run_folder $core_runs line $corner iload_10m] line.data]
                if {![file readable $data]} {
                    error "no $data: run the line bench with plot=1"
                }
                lappend curves "'$data' every ::1 using (\$1*1e6):2 with lines lw 2 title 'transistors, $corner'"
                lassign [corner_model $model_runs $corner] parameters vdd
                set figures [simulate linestep sheet_line_$corner [list @LOAD@ 10m @CLOAD@ 100p]]
                puts [format "model line step at %s: VOUT %+.2f mV on the rise, %+.2f mV on the fall" $corner \
                    [dict get $figures line_rise_mv] [expr {-[dict get $figures line_dip_mv]}]]
                lappend curves "'$folder/sheet_line_$corner.data' using (\$1*1e6):2 with lines dt 2 title 'model, $corner'"
            }
            plot supply_line [list \
                "set terminal pngcairo size 720,400 font 'sans,9'" \
                "set output '$plots/supply_line.png'" \
                "set multiplot layout 1,2 title 'VOUT, VIN 1.65 -> 1.95 -> 1.65 V in 1 us at 10 us and 30 us, 10 mA into 100 pF: extracted core and model' noenhanced" \
                "set grid" "set xlabel 'time (us)'" "set ylabel 'VOUT (V)'" "set yrange \[1.355:1.435\]" \
                "set title 'VIN rising'" "set xrange \[9.5:13.5\]" "unset key" \
                "plot [join $curves {, }]" \
                "set title 'VIN falling'" "set xrange \[29.5:33.5\]" "set key bottom right noenhanced" \
                "plot [join $curves {, }]" \
                "unset multiplot"]
        }
    }
} message]
if {$status} {
    puts "model records: $message"
    exit 1
}
