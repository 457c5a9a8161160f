# Loop-margin script tests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] loop_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches margin.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests margin]
file delete -force $scratch
file mkdir $scratch

# analytic unity crossing and phase margin of a model, by bisection
proc model_margin {gain poles} {
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low*$high)}]
        if {[margin::magnitude [model $gain $poles $middle]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($low/$pole)*180/acos(-1)}]
    }
    list $low [expr {180.0 + $phase}]
}

# analytic gain margin: |T| where the phase reaches -180
proc model_gain_margin {gain poles} {
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low*$high)}]
        set phase 0.0
        foreach pole $poles {
            set phase [expr {$phase - atan($middle/$pole)*180/acos(-1)}]
        }
        if {$phase > -180.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {-20.0*log10([margin::magnitude [model $gain $poles $low]])}
}

puts "margin tests: synthetic loops"

# two poles, driven through 1 kOhm into 10 kOhm
set two [file join $scratch two.txt]
write_break $two 1000 {1e3 1e6} 0.1
lassign [model_margin [expr {1000/1.1}] {1e3 1e6}] fc pm
near "two-pole phase margin" {lindex [margin::main_loop [margin::read_break $two]] 0} $pm 0.05
near "two-pole unity crossing" {lindex [margin::main_loop [margin::read_break $two]] 2} $fc [expr {0.01*$fc}]

# three poles: a phase crossover of known gain margin
set three [file join $scratch three.txt]
write_break $three 100 {1e3 1e6 3e6} 0.1
set gm [model_gain_margin [expr {100/1.1}] {1e3 1e6 3e6}]
near "three-pole gain margin" {lindex [margin::main_loop [margin::read_break $three]] 1} $gm 0.1
lassign [model_margin [expr {100/1.1}] {1e3 1e6 3e6}] fc pm
near "three-pole phase margin" {lindex [margin::main_loop [margin::read_break $three]] 0} $pm 0.1

# an unstable three-pole loop: negative phase margin
set unstable [file join $scratch unstable.txt]
write_break $unstable 10000 {1e3 1e6 3e6} 0.1
lassign [model_margin [expr {10000/1.1}] {1e3 1e6 3e6}] fc pm
near "unstable loop has a negative margin" {lindex [margin::main_loop [margin::read_break $unstable]] 0} $pm 0.1

# the loop's sign swapped: positive feedback must not give a margin
set swapped [file join $scratch swapped.txt]
write_break $swapped 1000 {1e3 1e6} 0.1 -1
refuses "positive feedback refused" {margin::main_loop [margin::read_break $swapped]} "*positive*"

# no unity crossing: a dead loop, and a loop whose gain never falls to 1
set dead [file join $scratch dead.txt]
write_break $dead 0.5 {1e3 1e6} 0.1
refuses "dead main loop refused" {margin::main_loop [margin::read_break $dead]} "*not working*"
set endless [file join $scratch endless.txt]
write_break $endless 1e9 {1e3} 0.1
refuses "main loop without a crossing refused" {margin::main_loop [margin::read_break $endless]} "*no unity-gain crossing*"
near "inner loop without a crossing gives 180" {lindex [margin::inner_loop [margin::read_break $dead]] 0} 180.0 0
near "inner loop with a crossing" {lindex [margin::inner_loop [margin::read_break $two]] 0} [lindex [model_margin [expr {1000/1.1}] {1e3 1e6}] 1] 0.05

puts "margin tests: the worst of several crossings, in both orders"
near "phase margin, worst first" {lindex [margin::phase_margin {{1e5 -150.0 falling} {1e6 -100.0 falling}}] 0} 30.0 1e-9
near "phase margin, worst last" {lindex [margin::phase_margin {{1e5 -100.0 falling} {1e6 -150.0 falling}}] 0} 30.0 1e-9
near "phase margin, rising crossing" {lindex [margin::phase_margin {{1e3 95.0 rising} {1e6 -100.0 falling}}] 0} 80.0 1e-9
near "phase margin, past -180 first" {lindex [margin::phase_margin {{1e5 -200.0 falling} {1e6 -100.0 falling}}] 0} -20.0 1e-9
near "phase margin, past -180 last" {lindex [margin::phase_margin {{1e5 -100.0 falling} {1e6 -200.0 falling}}] 0} -20.0 1e-9
near "frequency of the worst crossing, worst first" {lindex [margin::phase_margin {{1e5 -150.0 falling} {1e6 -100.0 falling}}] 1} 1e5 1e-3
near "frequency of the worst crossing, worst last" {lindex [margin::phase_margin {{1e5 -100.0 falling} {1e6 -150.0 falling}}] 1} 1e6 1e-3
set crossovers {{1 {-0.1 0.1}} {2 {-0.1 -0.1}} {3 {0.1 -0.1}} {4 {0.1 0.1}} {5 {-0.3 0.1}} {6 {-0.3 -0.1}}}
near "gain margin, worst last" {margin::gain_margin $crossovers} [expr {-20*log10(0.3)}] 1e-9
set crossovers {{1 {-0.3 0.1}} {2 {-0.3 -0.1}} {3 {0.1 -0.1}} {4 {0.1 0.1}} {5 {-0.1 0.1}} {6 {-0.1 -0.1}}}
near "gain margin, worst first" {margin::gain_margin $crossovers} [expr {-20*log10(0.3)}] 1e-9

puts "margin tests: missing and garbled inputs"
refuses "missing break file" {margin::read_break [file join $scratch absent.txt]} "*missing*"
set garbled [file join $scratch garbled.txt]
write_text $garbled "1 1 0 1 -1000 0 1 1 0\n2 1 0 2 -1000 x 2 1 0\n"
refuses "garbled number" {margin::read_break $garbled} "*not a number*"
set short [file join $scratch short.txt]
write_text $short "1 1 0 1 -1000 0 1 1\n"
refuses "missing column" {margin::read_break $short} "*expected 9*"
set falling [file join $scratch falling.txt]
write_text $falling "2 1 0 2 -1000 0 2 1 0\n1 1 0 1 -1000 0 1 1 0\n"
refuses "falling frequency" {margin::read_break $falling} "*do not rise*"
set few [file join $scratch few.txt]
write_text $few "1 1 0 1 -1000 0 1 1 0\n2 1 0 2 -1000 0 2 1 0\n"
refuses "too few points" {margin::read_break $few} "*too few*"

puts "margin tests: the operating point"
set op [file join $scratch op_good.txt]
write_text $op "v(vout_main) = 1.3990000000e+00\nv(vout_afb) = 1.4010000000e+00\n"
near "regulating operating point" {margin::check_operating_point $op} 2 0
set op [file join $scratch op_low.txt]
write_text $op "v(vout_main) = 1.3990000000e+00\nv(vout_afb) = 0.9\n"
refuses "operating point out of regulation" {margin::check_operating_point $op} "*not regulating*"
set op [file join $scratch op_garbled.txt]
write_text $op "v(vout_main) = 1.4 V\n"
refuses "garbled operating point" {margin::check_operating_point $op} "*cannot read*"
set op [file join $scratch op_empty.txt]
write_text $op ""
refuses "empty operating point" {margin::check_operating_point $op} "*no operating point*"
refuses "missing operating point" {margin::check_operating_point [file join $scratch op_absent.txt]} "*missing*"

puts "margin tests: the script as the bench runs it"
set folder [file join $scratch bench]
file mkdir $folder
file copy -force $two [file join $folder loop_main.txt]
file copy -force $dead [file join $folder loop_afb.txt]
write_text [file join $folder op.txt] "v(vout_main) = 1.4\nv(vout_afb) = 1.4\n"
set script [file join $root benches margin.tcl]
if {[catch {exec tclsh $script $folder} output]} {
    report "script prints the figures" 0 $output
} else {
    set pm_ok [regexp {pm_deg = ([-0-9.]+)} $output -> printed]
    report "script prints the figures" [expr {$pm_ok && abs($printed - [lindex [model_margin [expr {1000/1.1}] {1e3 1e6}] 1]) < 0.05 && [string match "*pm_afb_deg = 180.00*" $output]}] $output
}
file delete [file join $folder op.txt]
report "script fails without an operating point" [catch {exec tclsh $script $folder}] "it exited 0"

puts "margin tests: ngspice on a loop of known margin"
set run [file join $scratch ngspice]
file mkdir $run
write_text [file join $run .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
file copy -force [file join $root tests cases two_pole_loop.sp] $run
if {[catch {exec sh -c "cd '$run' && ngspice -b two_pole_loop.sp > ngspice.log 2>&1"} message]} {
    report "ngspice double injection" 0 "ngspice failed: $message"
} else {
    set points [margin::read_break [file join $run loop_main.txt]]
    lassign [margin::main_loop $points] pm gm fc
    report "ngspice double injection" [expr {abs($pm - 53.83) < 0.1 && abs($fc - 733.2e3) < 7e3}] "pm $pm deg at $fc Hz, expected 53.83 deg at 733.2 kHz"
    near "ngspice loop gain at 1 Hz" {margin::magnitude [lindex $points 0 1]} [expr {1000/1.1}] 1.0
}

finish
