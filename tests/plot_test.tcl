# Waveform plot script tests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches plot.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases plot]
set scratch [file join $root build tests plot]
file delete -force $scratch
file mkdir $scratch

puts "plot tests: panel labels"
equal "output of a copy" {plot::label v(vout_large)} VOUT
equal "gate inside a copy" {plot::label v(xlarge.vg)} VG
equal "node two levels down" {plot::label v(xdut.xcore.xafb.x)} X
equal "top-level net" {plot::label v(pgood)} PGOOD

puts "plot tests: wrdata headers"
equal "four signals" {plot::read_header [file join $cases step tt_plot_1.0_vdd_1.65 100pF.data]} \
    {v(vout_large) v(xlarge.vg) v(xlarge.n1) v(xlarge.xafb.x)}
refuses "missing file" {plot::read_header [file join $cases absent.data]} "*missing*"
refuses "no time column" {plot::read_header [file join $cases no_time.data]} "*no time column*"
refuses "time alone" {plot::read_header [file join $cases only_time.data]} "*no signal*"
refuses "more numbers than names" {plot::read_header [file join $cases mismatch.data]} "*2 names but 3 numbers*"
refuses "garbled number" {plot::read_header [file join $cases garbled.data]} "*not a number*"

puts "plot tests: windows"
equal "window in us" {plot::window 9.5:13.5} {9.5 13.5}
refuses "window reversed" {plot::window 13.5:9.5} "*FROM below TO*"
refuses "window garbled" {plot::window 9.5-13.5} "*not FROM:TO*"

puts "plot tests: gnuplot script"
set names {v(vout_large) v(xlarge.vg) v(xlarge.n1) v(xlarge.xafb.x)}
set text [plot::script in.data out.png title $names {}]
report "four stacked panels" [expr {[string match "*layout 4,1*" $text] && [string match {*using ($1*1e6):5 *} $text]
    && ![string match "*:6 *" $text] && ![string match "*xrange*" $text]}] $text
report "panel labels in order" [regexp {VOUT.*VG.*N1.*X \(V\)} $text] $text
set text [plot::script in.data out.png title $names {39.5 43.5}]
report "window sets the time range" [string match {*set xrange \[39.5:43.5\]*} $text] $text

puts "plot tests: whole runs"
if {[auto_execok gnuplot] eq ""} {
    refuses "no gnuplot" {plot::main [file join $cases step] $scratch} "*gnuplot is missing*"
} else {
    set out [file join $scratch step]
    if {[catch {plot::main [file join $cases step] $out 10:12} message]} {
        report "plots of a run" 0 $message
    } else {
        set whole [file join $out tt_vdd_1.65_100pF.png]
        set window [file join $out tt_vdd_1.65_100pF_10-12us.png]
        report "plots of a run" [expr {[file size $whole] > 0 && [file size $window] > 0}] "no PNG in $out"
    }
    set empty [file join $scratch empty tt_vdd_1.65]
    file mkdir $empty
    refuses "run folder without waveforms" {plot::main [file dirname $empty] $scratch} "*no waveform file*"
    refuses "no run folder" {plot::main [file join $scratch absent] $scratch} "*no run folder*"
}

finish
