# Loop gain curve tests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] loop_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches bode.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests bode]
file delete -force $scratch
file mkdir $scratch

# the row of a curve at a frequency on the grid
proc row_at {rows f} {
    foreach row $rows {
        if {abs([lindex $row 0] - $f) <= 1e-6*$f} {
            return $row
        }
    }
    error "no row at $f Hz"
}

proc degrees {radians} {
    expr {$radians*180.0/acos(-1)}
}

puts "bode tests: a two-pole loop of known gain and phase"
set two [file join $scratch two.txt]
write_break $two 1000 {1e3 1e6} 0.1
set rows [bode::curve [margin::read_break $two]]
set dc [expr {1000/1.1}]
near "gain at 1 Hz" {lindex [row_at $rows 1] 1} [expr {20*log10($dc)}] 0.01
near "gain at the first pole" {lindex [row_at $rows 1e3] 1} [expr {20*log10($dc/hypot(1, 1)/hypot(1, 1e-3))}] 0.01
near "gain between the poles" {lindex [row_at $rows 1e5] 1} [expr {20*log10($dc/hypot(1, 100)/hypot(1, 0.1))}] 0.01
near "phase at the first pole" {lindex [row_at $rows 1e3] 2} [expr {-45.0 - [degrees [expr {atan(1e-3)}]]}] 0.01
near "phase at the second pole" {lindex [row_at $rows 1e6] 2} [expr {-45.0 - [degrees [expr {atan(1e3)}]]}] 0.01

puts "bode tests: a loop that turns past -180 deg"
set three [file join $scratch three.txt]
write_break $three 100 {1e3 1e4 1e5} 0.1
set rows [bode::curve [margin::read_break $three]]
set expected 0.0
foreach pole {1e3 1e4 1e5} {
    set expected [expr {$expected - [degrees [expr {atan(1e6/$pole)}]]}]
}
near "phase unwrapped at 1 MHz" {lindex [row_at $rows 1e6] 2} $expected 0.01
set expected 0.0
foreach pole {1e3 1e4 1e5} {
    set expected [expr {$expected - [degrees [expr {atan(1e5/$pole)}]]}]
}
near "phase at the third pole" {lindex [row_at $rows 1e5] 2} $expected 0.01

puts "bode tests: the loop's sign"
set swapped [file join $scratch swapped.txt]
write_break $swapped 1000 {1e3 1e6} 0.1 -1
near "positive feedback starts near +180 deg" {lindex [bode::curve [margin::read_break $swapped]] 0 2} \
    [expr {180.0 - [degrees [expr {atan(1e-3)}]]}] 0.01

puts "bode tests: missing and garbled inputs"
refuses "zero gain" {bode::curve {{1 {0.0 0.0}} {2 {1.0 0.0}}}} "*zero*"
refuses "no run folder" {bode::main [file join $scratch absent]} "*no run folder*"
set runs [file join $scratch runs]
file mkdir [file join $runs tt_iload_0] [file join $runs tt_iload_10m]
file copy $two [file join $runs tt_iload_0 loop_main.txt]
refuses "run folder without a break file" {bode::main $runs} "*missing*"
write_text [file join $runs tt_iload_10m loop_main.txt] "1 1 0 1 -1000 0 1 1 0\n2 1 0 2 -1000 x 2 1 0\n"
refuses "garbled break file" {bode::main $runs} "*not a number*"

puts "bode tests: the script on a bench's folder"
file copy -force $three [file join $runs tt_iload_10m loop_main.txt]
set script [file join $root benches bode.tcl]
if {[catch {exec tclsh $script $runs} output]} {
    report "script writes a curve a run" 0 $output
} else {
    set handle [open [file join $runs tt_iload_0 bode.txt]]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    report "script writes a curve a run" [expr {[lindex $lines 0] eq "# frequency_hz gain_db phase_deg"
        && [llength $lines] == 202 && [file exists [file join $runs tt_iload_10m bode.txt]]}] $output
    lassign [lindex $lines 61] f gain phase
    report "written row at 1 kHz" [expr {abs($f - 1e3) < 1e-3 && abs($gain - 20*log10($dc/hypot(1, 1)/hypot(1, 1e-3))) < 0.01
        && abs($phase + 45.06) < 0.01}] [lindex $lines 61]
}
report "script fails on a missing folder" [catch {exec tclsh $script [file join $scratch absent]}] "it exited 0"

puts "bode tests: ngspice on a loop of known margin"
set run [file join $scratch ngspice]
file mkdir $run
write_text [file join $run .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
file copy -force [file join $root tests cases two_pole_loop.sp] $run
if {[catch {exec sh -c "cd '$run' && ngspice -b two_pole_loop.sp > ngspice.log 2>&1"} message]} {
    report "ngspice double injection" 0 "ngspice failed: $message"
} else {
    set rows [bode::curve [margin::read_break [file join $run loop_main.txt]]]
    near "ngspice gain at 1 kHz" {lindex [row_at $rows 1e3] 1} [expr {20*log10($dc/hypot(1, 1)/hypot(1, 1e-3))}] 0.05
    near "ngspice phase at 1 MHz" {lindex [row_at $rows 1e6] 2} [expr {-45.0 - [degrees [expr {atan(1e3)}]]}] 0.1
}

finish
