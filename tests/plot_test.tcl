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
equal "net with a suffix inside an instance" {plot::label v(xdut.bias_en)} BIAS_EN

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

puts "plot tests: panels"
equal "one signal, then three" {plot::panels $names VOUT/VG,N1,X} {2 {3 4 5}}
equal "panels in another order" {plot::panels $names x,n1/vout} {{5 4} 2}
refuses "unknown signal" {plot::panels $names VOUT/PGOOD} "*no signal 'PGOOD'*"
refuses "empty panel" {plot::panels $names VOUT//X} "*empty panel*"

puts "plot tests: figure script"
set text [plot::figure_script in.data out.png title $names {2 {3 4 5}} {{9.5 13.5} {39.5 43.5}}]
report "two windows side by side" [expr {[string match "*layout 2,2 columnsfirst*" $text]
    && [string match {*set xrange \[9.5:13.5\]*set xrange \[39.5:43.5\]*} $text]}] $text
report "three signals share a panel" [string match {*using ($1*1e6):3 with lines linewidth 1.2 title 'VG', *:4 * title 'N1', *:5 * title 'X'*} $text] $text
report "a lone signal names its axis" [string match "*set ylabel 'VOUT (V)'*notitle*" $text] $text
set text [plot::figure_script in.data out.png title $names {2 3} {}]
report "no window, whole run" [expr {[string match "*layout 2,1 *" $text] && ![string match "*xrange*" $text]}] $text

puts "plot tests: loop gain and points scripts"
set text [plot::bode_script out.png title {{a.txt {iload 0}} {b.txt {iload 10m}}}]
report "gain then phase, a curve a run" [regexp {set logscale x.*'a.txt' using 1:2 .*'iload 0', 'b.txt' using 1:2 .*'iload 10m'.*phase.*'a.txt' using 1:3 .*'b.txt' using 1:3 } $text] $text
set text [plot::points_script in.txt out.png title {temperature (C)} {current (uA)}]
report "points against a sweep" [string match "*using 1:2 with linespoints*" $text] $text
equal "run label from a loop run" {plot::run_label ff_hot_cload_100p_iload_10m_vdd_1.95} {cload 100p, iload 10m, vdd 1.95}
equal "run label leaves plot out" {plot::run_label ss_hot_plot_1.0_vdd_1.65} {vdd 1.65}
equal "run label of a bare corner" {plot::run_label ss_hot} ss_hot

puts "plot tests: one run a figure"
set two [file join $scratch two_runs]
foreach run {tt_vdd_1.65 tt_vdd_1.95} {
    file mkdir [file join $two $run]
    file copy [file join $cases step tt_plot_1.0_vdd_1.65 100pF.data] [file join $two $run]
}
refuses "two runs for one figure" {plot::only_run $two 100pF.data} "*2 run folders*expected one*"
refuses "no run for a figure" {plot::only_run $two 10pF.data} "*0 run folders*expected one*"
equal "the one run" {file tail [file dirname [plot::only_run [file join $cases step] 100pF.data]]} tt_plot_1.0_vdd_1.65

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

puts "plot tests: figures"
set png [file join $scratch figure.png]
set bode [file join $scratch bode tt_iload_0]
file mkdir $bode
set handle [open [file join $bode bode.txt] w]
puts $handle "# frequency_hz gain_db phase_deg"
for {set k 0} {$k <= 40} {incr k} {
    set f [expr {10**($k/5.0)}]
    puts $handle "$f [expr {60 - 20*log10(hypot(1, $f/1e3))}] [expr {-atan($f/1e3)*180/acos(-1)}]"
}
close $handle
if {[auto_execok gnuplot] eq ""} {
    refuses "no gnuplot for a figure" {plot::figure [file join $cases step] 100pF.data $png VOUT/VG,N1,X} "*gnuplot is missing*"
    refuses "no gnuplot for a loop" {plot::bode [file join $scratch bode] bode.txt $png} "*gnuplot is missing*"
} else {
    if {[catch {plot::figure [file join $cases step] 100pF.data $png VOUT/VG,N1,X 0:12 9:20} message]} {
        report "figure of a run" 0 $message
    } else {
        report "figure of a run" [expr {[file size $png] > 0}] "no $png"
    }
    file delete $png
    if {[catch {plot::bode [file join $scratch bode] bode.txt $png} message]} {
        report "loop gain of a run" 0 $message
    } else {
        report "loop gain of a run" [expr {[file size $png] > 0}] "no $png"
    }
    set sweep [file join $scratch sweep.txt]
    set handle [open $sweep w]
    puts $handle "# temp iq_uA\n-40 48.5\n27 55.5\n105 61.25"
    close $handle
    if {[catch {plot::points $sweep $png title {temperature (C)} {current (uA)}} message]} {
        report "points of a sweep" 0 $message
    } else {
        report "points of a sweep" [expr {[file size $png] > 0}] "no $png"
    }
    refuses "points without data" {plot::points [file join $scratch absent.txt] $png t x y} "*missing*"
    refuses "loop gain without curves" {plot::bode [file join $cases step] bode.txt $png} "*no run folder*holds bode.txt*"
}

finish
