# Swept-figure script tests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches sweep.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases sweep]
set scratch [file join $root build tests sweep]
file delete -force $scratch
file mkdir $scratch

puts "sweep tests: a current against temperature"
set runs [sweep::read_runs [file join $cases iq_temp.txt] iq]
equal "three runs of the bench read" {llength $runs} 3
equal "three temperatures in rising order" {sweep::points $runs iq_ua temp} {{-40.0 48.5} {27.0 55.5} {105.0 61.25}}
equal "another figure of the same runs" {sweep::points $runs vout_idle_v temp} {{-40.0 1.4001} {27.0 1.4001} {105.0 1.4002}}
equal "reversed runs, same order" {sweep::points [lreverse $runs] iq_ua temp} {{-40.0 48.5} {27.0 55.5} {105.0 61.25}}
equal "the other bench alone" {sweep::points [sweep::read_runs [file join $cases iq_temp.txt] shutdown] ishdn_ua vdd} {{1.95 0.0015}}

puts "sweep tests: runs that give no curve"
refuses "bench not in the log" {sweep::read_runs [file join $cases iq_temp.txt] wake} "*no run of wake*"
refuses "two runs at one temperature" {sweep::points [sweep::read_runs [file join $cases iq_twice.txt] iq] iq_ua temp} "*two runs at temp=27.0*"
refuses "run without the setting" {sweep::points [sweep::read_runs [file join $cases no_key.txt] iq] iq_ua temp} "*gives no temp*"
refuses "run without the figure" {sweep::points [sweep::read_runs [file join $cases no_figure.txt] iq] iq_ua temp} "*temp=27.0 gave no iq_ua*"
refuses "setting only as a prefix" {sweep::points $runs iq_ua tem} "*gives no tem*"

puts "sweep tests: missing and garbled logs"
refuses "missing log" {sweep::read_runs [file join $cases absent.txt] iq} "*missing*"
refuses "timed-out run" {sweep::read_runs [file join $cases timed_out.txt] iq} "*line 2: cannot read*"
refuses "garbled value" {sweep::read_runs [file join $cases garbled_value.txt] iq} "*cannot read 'iq_ua=55.5uA'*"

puts "sweep tests: the script"
set out [file join $scratch iq_temp.txt]
set script [file join $root benches sweep.tcl]
if {[catch {exec tclsh $script [file join $cases iq_temp.txt] iq iq_ua temp $out} output]} {
    report "script writes the curve" 0 $output
} else {
    set handle [open $out]
    set text [read $handle]
    close $handle
    equal "script writes the curve" {set text} "# temp iq_ua\n-40.0 48.5\n27.0 55.5\n105.0 61.25\n"
}
report "script fails on a timed-out run" [catch {exec tclsh $script [file join $cases timed_out.txt] iq iq_ua temp $out}] "it exited 0"

finish
