# Sequencer bench around the model
#
# Usage: tclsh benches/seq_bench.tcl   (from the project root, under signoff)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches seq_checks.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "seq_bench: $name is not set; run this under signoff"
        exit 1
    }
}
set run_dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set period 1e-6
set edge 10e-9

# Read the counts from the RTL
set handle [open [file join $root rtl ldo_seq.sv]]
set rtl [read $handle]
close $handle
set counts [dict create sync 3]
foreach {name key} {AMP_CYCLES amp PASS_CYCLES pass PGOOD_CYCLES pgood} {
    if {![regexp "parameter\\s+int\\s+$name\\s*=\\s*(\\d+)" $rtl -> value]} {
        puts stderr "seq_bench: no $name in rtl/ldo_seq.sv"
        exit 1
    }
    dict set counts $key $value
}
set amp [dict get $counts amp]
set pass [dict get $counts pass]
set pgood [dict get $counts pgood]

# Plan the enable and clock
# EN changes 0.25 us before a rising clock edge (edges at k + 0.5 us), with
# the clock low, so bias_en follows on the second edge, 1.25 us later. EN
# rising with the clock high passes a gated edge at once (the short pulses
# below do that). Times are in us until the sources are written.
proc wake_times {t_en} {
    global amp pass pgood
    set bias [expr {$t_en + 1.25}]
    list $bias [expr {$bias + $amp}] [expr {$bias + $amp + $pass}] \
        [expr {$bias + $amp + $pass + $pgood}]
}

# Plan REF_SEL and TRIM as one 7-bit code, REF_SEL first
# Around a checked wake the code is the complement of the expected one until
# halfway from bias_en to the first gated edge, and again from halfway to the
# second, so that a sample at any other edge takes the wrong level of every bit.
proc complement {code} {
    string map {0 1 1 0} $code
}
proc sampled_code {t_en code} {
    global code_steps
    set bias [lindex [wake_times $t_en] 0]
    lappend code_steps [expr {$t_en - 1.0}] [complement $code] [expr {$bias + 0.5}] $code \
        [expr {$bias + 1.5}] [complement $code]
}

set en_steps {}
set code_steps {}
set checks {}
set stops {}

# a full wake, then EN low after PGOOD
set t 2.25
set code 1010110
sampled_code $t $code
lassign [wake_times $t] bias_at amp_at pass_at pgood_at
set t_fall [expr {$pgood_at + 4.0}]
lappend en_steps $t 1 $t_fall 0
lappend checks [list wake "full wake" $t $t_fall]
lappend checks [list register "REF_SEL and TRIM taken on the first gated edge and held" $t $t_fall $code]
lappend checks [list band "VOUT within 2 % when PGOOD rises" $t $t_fall]
lappend checks [list clear "EN low after PGOOD clears every output" $t_fall [expr {$t_fall + 6.0}]]

# every register bit high from here, so that the aborts clear each one
lappend code_steps [expr {$t_fall + 2.0}] 1111111

# EN low in each state before PGOOD
set t [expr {ceil($t_fall) + 5.25}]
foreach state {bias amp pass} {
    lassign [wake_times $t] bias_at amp_at pass_at pgood_at
    switch $state {
        bias {set t_fall [expr {($bias_at + $amp_at) / 2.0}]}
        amp  {set t_fall [expr {($amp_at + $pass_at) / 2.0}]}
        pass {set t_fall [expr {($pass_at + $pgood_at) / 2.0}]}
    }
    lappend en_steps $t 1 $t_fall 0
    set t_next [expr {ceil($t_fall) + 5.25}]
    lappend checks [list clear "EN low in the $state state clears every output" $t_fall $t_next]
    set t $t_next
}

# a wake after those aborts counts from zero and takes the other level of each bit
set code [complement $code]
sampled_code $t $code
lassign [wake_times $t] bias_at amp_at pass_at pgood_at
set t_fall [expr {$pgood_at + 3.0}]
lappend en_steps $t 1 $t_fall 0
lappend checks [list wake "wake after aborted wakes" $t $t_fall]
lappend checks [list register "the next wake takes the new code" $t $t_fall $code]
lappend code_steps [expr {$t_fall + 2.0}] 1111111
set t [expr {ceil($t_fall) + 5.25}]

# EN pulses shorter than a clock, without and with a rising edge inside
set quiet_from $t
lappend en_steps [expr {$t + 0.35}] 1 [expr {$t + 0.65}] 0
lappend en_steps [expr {$t + 4.05}] 1 [expr {$t + 4.55}] 0
set t [expr {$t + 10.0}]
lappend checks [list quiet "short EN pulses wake nothing" $quiet_from $t]

# a stopped clock holds the sequence, which goes on when the clock returns
set stop_from $t
set t_en [expr {$t + 2.0}]
set stop_to [expr {$t + 10.0}]
lappend stops $stop_from $stop_to
lappend en_steps $t_en 1
lappend checks [list quiet "a stopped clock holds every output low" $t_en $stop_to]
lappend checks [list wake "wake once the clock returns" $stop_to [expr {$stop_to + 40.0}]]
lassign [wake_times $stop_to] bias_at amp_at pass_at pgood_at
set t_stop [expr {ceil($pgood_at) + 2.25}]
set t_fall [expr {$t_stop + 2.0}]
set t_end [expr {$t_fall + 4.0}]
lappend stops $t_stop $t_end
lappend en_steps $t_fall 0
lappend checks [list register "the code taken once the clock returns" $t_en $t_fall 1111111]
lappend checks [list clear "EN low with the clock stopped clears every output" $t_fall $t_end]
lappend checks [list nesting "pgood, pass_en, amp_en, bias_en nest, and the register implies bias_en"]

# Write the sources as PWL, 10 ns edges
proc pwl {points} {
    set text ""
    foreach {time value} $points {
        append text [format " %.9g %.6g" $time $value]
    }
    return $text
}
set en_points [list 0 0]
foreach {time level} $en_steps {
    set start [expr {$time * 1e-6}]
    lappend en_points $start [expr {$level ? 0 : $vdd}] [expr {$start + $edge}] [expr {$level ? $vdd : 0}]
}

# one source a code bit, starting low
set code_names {select trim5 trim4 trim3 trim2 trim1 trim0}
set code_points [dict create]
foreach name $code_names {
    dict set code_points $name [list 0 0]
}
set previous 0000000
foreach {time code} $code_steps {
    set start [expr {$time * 1e-6}]
    foreach name $code_names old [split $previous ""] new [split $code ""] {
        if {$old ne $new} {
            dict lappend code_points $name $start [expr {$old * $vdd}] [expr {$start + $edge}] [expr {$new * $vdd}]
        }
    }
    set previous $code
}
set code_sources ""
foreach name $code_names {
    append code_sources "V$name ${name}_source 0 pwl([pwl [dict get $code_points $name]])\n"
    append code_sources "R$name ${name}_source $name 10k\n"
}

set clock_points [list 0 0]
for {set k 0} {$k + 0.5 < $t_end} {incr k} {
    set rise [expr {$k + 0.5}]
    set running 1
    foreach {from to} $stops {
        if {$rise >= $from && $rise < $to} {
            set running 0
        }
    }
    if {!$running} {
        continue
    }
    set start [expr {$rise * 1e-6}]
    set fall [expr {$start + $period / 2}]
    lappend clock_points $start 0 [expr {$start + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0
}

# Take the d_cosim view with the project's path
set handle [open [file join $root spice ldo_seq_cosim.spice]]
set cosim [string map [list {$ROOT} $root] [read $handle]]
close $handle
set vvp [file join $root build seq ldo_seq.vvp]
if {![file readable $vvp]} {
    puts stderr "seq_bench: $vvp is missing; run make build"
    exit 1
}

# Write the deck
set saved_register [join [lmap name $seq::register {set name v($name)}]]
set deck [file join $run_dir seq_bench.sp]
set handle [open $deck w]
puts $handle "tahr_ldo sequencer bench
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
$cosim
Vin vin 0 $vdd

* reference, clock and enable through 10 kOhm
Vref vref_source 0 0.5
Rref vref_source vref 10k
Vclk clk_source 0 pwl([pwl $clock_points])
Rclk clk_source clk 10k
Ven en_source 0 pwl([pwl $en_points])
Ren en_source en 10k

* reference mode and trim code through 10 kOhm
$code_sources
* sequencer and regulator model
Xseq vin 0 en clk select trim5 trim4 trim3 trim2 trim1 trim0 bias_en amp_en pass_en pgood
+ ref_en ref_trim5 ref_trim4 ref_trim3 ref_trim2 ref_trim1 ref_trim0 ldo_seq_wrap
Nldo vin 0 vout vref bias_en amp_en pass_en fb n1 x vg tahr_ldo_model
.model tahr_ldo_model tahr_ldo

* 1 mA and 100 pF
Rload vout 0 1.4k
Cload vout 0 100p
Cpgood pgood 0 5f

* the reference's enable, the selector and the trim switches, with their wire
Cref_en ref_en 0 20f
Cref_trim5 ref_trim5 0 15f
Cref_trim4 ref_trim4 0 15f
Cref_trim3 ref_trim3 0 15f
Cref_trim2 ref_trim2 0 15f
Cref_trim1 ref_trim1 0 15f
Cref_trim0 ref_trim0 0 15f

.control
set wr_singlescale
set wr_vecnames
save v(en) v(clk) v(bias_en) v(amp_en) v(pass_en) v(pgood) v(vout) $saved_register
tran 10n [format %.6gu $t_end] 0 20n
wrdata [file join $run_dir seq_bench.txt] v(en) v(clk) v(bias_en) v(amp_en) v(pass_en) v(pgood) v(vout) $saved_register
.endc
.end"
close $handle

# Run it
puts "seq_bench: simulating [format %.0f $t_end] us"
if {[catch {exec ngspice -b $deck > [file join $run_dir ngspice.log] 2>@1} message]} {
    puts stderr "seq_bench: ngspice failed: $message (see ngspice.log)"
    exit 1
}
set log_handle [open [file join $run_dir ngspice.log]]
set log [read $log_handle]
close $log_handle
if {[regexp -line {^.*(Error|error:).*$} $log line]} {
    puts stderr "seq_bench: ngspice reported: $line"
    exit 1
}
if {[catch {seq::read_table [file join $run_dir seq_bench.txt]} table]} {
    puts stderr "seq_bench: $table"
    exit 1
}
foreach name [concat {en clk vout} $seq::outputs] {
    if {![dict exists $table $name]} {
        puts stderr "seq_bench: the table has no $name"
        exit 1
    }
}

# Judge each check
set threshold [expr {$vdd / 2.0}]
set failures 0
set made 0
foreach check $checks {
    set kind [lindex $check 0]
    set title [lindex $check 1]
    set arguments [lrange $check 2 end]
    switch $kind {
        wake {
            lassign $arguments from to
            set result [seq::check_wake $table $threshold $period [expr {$from * 1e-6}] \
                [expr {$to * 1e-6}] $counts]
        }
        clear {
            lassign $arguments from to
            set result [seq::check_clear $table $threshold [expr {$from * 1e-6}] [expr {$to * 1e-6}]]
        }
        quiet {
            lassign $arguments from to
            set result [seq::check_quiet $table $threshold [expr {$from * 1e-6}] [expr {$to * 1e-6}]]
        }
        band {
            lassign $arguments from to
            if {[catch {seq::rise_time $table pgood $threshold [expr {$from * 1e-6}] \
                    [expr {$to * 1e-6}]} t_pgood]} {
                set result [list 0 $t_pgood]
            } else {
                set result [seq::check_band $table vout $t_pgood 1.372 1.428]
            }
        }
        register {
            lassign $arguments from to code
            set result [seq::check_register $table $threshold $period [expr {$from * 1e-6}] \
                [expr {$to * 1e-6}] $code]
        }
        nesting {
            set result [seq::check_nesting $table $threshold]
        }
    }
    lassign $result ok detail
    incr made
    if {!$ok} {
        incr failures
    }
    puts [format "seq_bench: %-4s %s: %s" [expr {$ok ? "ok" : "FAIL"}] $title $detail]
}

puts "checks = $made"
puts "failures = $failures"
