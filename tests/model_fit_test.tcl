# Model fit tests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_fit.tcl]
set cases [file join $root tests cases model]
set pi [expr {acos(-1)}]

# tables
near_relative "table reads rows" {lindex [fit::table [file join $cases good.data]] 2 1} 2.6e-7 1e-9
near_relative "table keeps the sign" {lindex [fit::table [file join $cases good.data]] 0 1} -2.6e-7 1e-9
refuses "missing table" {fit::table [file join $cases absent.data]} "no table*"
refuses "garbled table" {fit::table [file join $cases garbled.data]} "*not a number*"
refuses "ragged table" {fit::table [file join $cases ragged.data]} "*a row of 1 values*"
refuses "table without rows" {fit::table [file join $cases empty.data]} "*has no rows*"
refuses "table with nan" {fit::table [file join $cases nan.data]} "*not a number*"

# SPICE numbers
near_relative "femtofarads" {fit::spice_number 8f} 8e-15 1e-12
near_relative "mega" {fit::spice_number 1.5meg} 1.5e6 1e-12
near_relative "milli is not mega" {fit::spice_number 2m} 2e-3 1e-12
near_relative "plain number" {fit::spice_number 60e-15} 60e-15 1e-12
refuses "not a number" {fit::spice_number 8ff} "*not a SPICE number*"

# interpolation and crossings
near_relative "interpolate between points" {fit::interpolate {0 1 2} {0 10 30} 1.5} 20 1e-12
refuses "interpolate outside" {fit::interpolate {0 1 2} {0 10 30} 2.5} "*outside*"
near_relative "rising crossing" {fit::crossing {0 1 2} {0 10 30} 20} 1.5 1e-12
near_relative "falling crossing" {fit::crossing {0 1 2} {30 10 0} 20} 0.5 1e-12
refuses "no crossing" {fit::crossing {0 1 2} {0 10 30} 40} "never reaches*"

# current limits: L tanh(g x / L) with L = 5 uA, g = 20 uS, x = 0.4 V
set response [expr {5e-6*tanh(20e-6*0.4/5e-6)}]
near_relative "limit found" {fit::limit 20e-6 0.4 $response} 5e-6 1e-6
near_relative "limit of a softer stage" {fit::limit 20e-6 0.4 [expr {2.5e-6*tanh(20e-6*0.4/2.5e-6)}]} 2.5e-6 1e-6
refuses "no saturation" {fit::limit 20e-6 0.4 9e-6} "*no saturation*"
refuses "wrong sign" {fit::limit 20e-6 0.4 -1e-6} "*positive*"

# a single pole at 6.7 MHz, 20 points a decade
set freqs {}
set mags {}
for {set k 0} {$k <= 120} {incr k} {
    set f [expr {1e3*pow(10, $k/20.0)}]
    lappend freqs $f
    lappend mags [expr {10.9/sqrt(1 + pow($f/6.7e6, 2))}]
}
near_relative "pole" {fit::pole $freqs $mags} 6.7e6 0.01
refuses "pole never reached" {fit::pole [lrange $freqs 0 40] [lrange $mags 0 40]} "never reaches*"
refuses "pole of a zero magnitude" {fit::pole {1 2} {0 0}} "*positive*"

# high-pass corner of Y = j w C/(1 + j w R C), R C = 0.5 us
set reals {}
set imags {}
foreach f $freqs {
    set w [expr {2*$pi*$f}]
    set d [expr {1 + pow($w*0.5e-6, 2)}]
    lappend reals [expr {$w*$w*1.3e6*0.38e-12*0.38e-12/$d}]
    lappend imags [expr {$w*0.38e-12/$d}]
}
near_relative "high-pass corner" {fit::corner $freqs $reals $imags} [expr {1.0/(2*$pi*1.3e6*0.38e-12)}] 0.01

# divider: FB/VOUT at 10 MHz with Cff = 0.24 pF across 224 kOhm, Cfb = 0.15 pF across 125 kOhm
proc ratio {cff cfb rtop rbottom w} {
    # (gt + j w cff)/(gt + gb + j w (cff + cfb))
    set a_re [expr {1.0/$rtop}]
    set a_im [expr {$w*$cff}]
    set b_re [expr {1.0/$rtop + 1.0/$rbottom}]
    set b_im [expr {$w*($cff + $cfb)}]
    set d [expr {$b_re*$b_re + $b_im*$b_im}]
    list [expr {($a_re*$b_re + $a_im*$b_im)/$d}] [expr {($a_im*$b_re - $a_re*$b_im)/$d}]
}
set w [expr {2*$pi*10e6}]
lassign [ratio 0.24e-12 0.15e-12 224e3 125e3 $w] h_re h_im
near_relative "divider Cff" {lindex [fit::divider $h_re $h_im $w 224e3 125e3] 0} 0.24e-12 1e-6
near_relative "divider Cfb" {lindex [fit::divider $h_re $h_im $w 224e3 125e3] 1} 0.15e-12 1e-6
lassign [ratio 0.15e-12 0.24e-12 224e3 125e3 $w] h_re h_im
near_relative "divider, capacitors exchanged" {lindex [fit::divider $h_re $h_im $w 224e3 125e3] 0} 0.15e-12 1e-6
refuses "divider without a phase" {fit::divider 0.357 0 $w 224e3 125e3} "*complex ratio*"

# high-pass of a step: e^-1 left after one time constant
set times {}
set values {}
for {set k 0} {$k <= 1000} {incr k} {
    lappend times [expr {$k*1e-9}]
    lappend values [expr {$k > 0 ? 0.3 : 0.0}]
}
near_relative "high-pass after one tau" {lindex [fit::highpass $times $values 500e-9] 501} [expr {0.3*exp(-1)}] 1e-9
near_relative "high-pass at the step" {lindex [fit::highpass $times $values 500e-9] 1} 0.3 1e-9

# device law: recover a known law from two points and a slope
set is 8.5e-3
set vt 1.01
set nut 0.058
set i0 [fit::law $is $vt $nut 0.762]
set gm0 [fit::law_gm $is $vt $nut 0.762]
set i1 [fit::law $is $vt $nut 1.089]
near_relative "law's slope" {expr {([fit::law $is $vt $nut 0.7621] - [fit::law $is $vt $nut 0.7619])/0.0002}} $gm0 1e-5
near_relative "device is" {lindex [fit::device 0.762 $i0 $gm0 1.089 $i1] 0} $is 1e-3
near_relative "device vt" {lindex [fit::device 0.762 $i0 $gm0 1.089 $i1] 1} $vt 1e-4
near_relative "device nut" {lindex [fit::device 0.762 $i0 $gm0 1.089 $i1] 2} $nut 1e-3
refuses "device falling" {fit::device 0.762 $i0 $gm0 1.089 [expr {0.5*$i0}]} "*above the first*"
refuses "device beyond exponential" {fit::device 0.762 $i0 $gm0 1.089 [expr {$i0*exp($gm0*0.327/$i0)*2}]} "*outside*"
refuses "device below square law" {fit::device 0.762 $i0 $gm0 1.089 [expr {$i0*1.01}]} "*outside*"

# device law with an unknown rest current of 1.06 uA
set is 1.7e-7
set vt 0.89
set nut 0.0195
set rest [fit::law $is $vt $nut 0.985]
set gm0 [fit::law_gm $is $vt $nut 0.985]
set rise1 [expr {[fit::law $is $vt $nut 1.185] - $rest}]
set rise2 [expr {[fit::law $is $vt $nut 1.385] - $rest}]
near_relative "rest current" {lindex [fit::device_rise 0.985 $gm0 1.185 $rise1 1.385 $rise2] 3} $rest 0.05
refuses "rises out of order" {fit::device_rise 0.985 $gm0 1.185 $rise2 1.385 $rise1} "*rising currents*"

# worst of a set: the largest magnitude, sign kept
puts "model fit: worst of a set"
near "worst is the negative one" {fit::worst {3.0 -5.0 4.0}} -5.0 1e-12
near "worst, order reversed" {fit::worst {4.0 -5.0 3.0}} -5.0 1e-12
near "worst is the positive one" {fit::worst {-2.5 7.5}} 7.5 1e-12
near "worst of the same, other order" {fit::worst {7.5 -2.5}} 7.5 1e-12
refuses "worst of nothing" {fit::worst {}} "no values*"
refuses "worst of a garbled value" {fit::worst {1.0 abc}} "*not a number*"
refuses "worst of nan" {fit::worst {1.0 nan}} "*not a number*"

# relative error of a signed figure
puts "model fit: relative error"
near "larger rise" {fit::error_pct 29.6 25.5} [expr {100.0*(29.6/25.5 - 1)}] 1e-9
near "smaller dip" {fit::error_pct -29.5 -32.9} [expr {100.0*(29.5/32.9 - 1)}] 1e-9
near "larger dip is positive" {fit::error_pct -40.0 -32.0} 25.0 1e-9
report "dip against a rise is far out" [expr {[fit::error_pct -25.0 33.0] < -100}] "sign not caught"
report "twice the reference is +100 %" [expr {abs([fit::error_pct 50.0 25.0] - 100.0) < 1e-9}] "factor of 2 not caught"
refuses "zero reference" {fit::error_pct 1.0 0} "*reference of zero*"
refuses "garbled figure" {fit::error_pct 1.0x 2.0} "*not a number*"
refuses "missing figure" {fit::error_pct {} 2.0} "*not a number*"

# settling: e^-t/tau with tau = 0.21 us, from above and from below
puts "model fit: settling"
set times {}
set falling {}
set rising {}
for {set k 0} {$k <= 2000} {incr k} {
    set t [expr {6e-6 + $k*5e-9}]
    lappend times $t
    lappend falling [expr {3.28e-6 + 0.27e-6*exp(-($t - 6e-6)/0.21e-6)}]
    lappend rising [expr {3.08e-6 - 0.24e-6*exp(-($t - 6e-6)/0.21e-6)}]
}
near_relative "settling from above" {fit::settling $times $falling} 0.21e-6 0.01
near_relative "settling from below" {fit::settling $times $rising} 0.21e-6 0.01
refuses "settling of a flat line" {fit::settling {0 1 2} {1.0 1.0 1.0}} "*start away*"
refuses "settling of two points" {fit::settling {0 1} {2.0 1.0}} "*three or more*"
refuses "settling of a garbled value" {fit::settling {0 1 2} {2.0 x 1.0}} "*non-numeric*"

# gain under a supply ramp: g = g0 (1 + kv (v - 1.8) + s), s the lag (tau) of kr dv/dt
puts "model fit: gain while the supply slews"
proc slewed {g0 kv kr tau} {
    set times {}
    set gains {}
    set lag 0.0
    set step 1e-9
    for {set k 0} {$k <= 25000} {incr k} {
        set t [expr {$k*$step}]
        if {$t < 5e-6} {
            set v 1.65; set rate 0.0
        } elseif {$t < 6e-6} {
            set v [expr {1.65 + 0.3e6*($t - 5e-6)}]; set rate 0.3e6
        } elseif {$t < 15e-6} {
            set v 1.95; set rate 0.0
        } elseif {$t < 16e-6} {
            set v [expr {1.95 - 0.3e6*($t - 15e-6)}]; set rate -0.3e6
        } else {
            set v 1.65; set rate 0.0
        }
        set lag [expr {$lag + ($kr*$rate - $lag)*$step/$tau}]
        lappend times $t
        lappend gains [expr {$g0*(1 + $kv*($v - 1.8) + $lag)}]
    }
    list $times $gains
}
set samples {4.9e-6 6e-6 14.9e-6 16e-6}
lassign [slewed 3.2e-6 0.195 0.29e-6 0.21e-6] times gains
set fitted [fit::slewing_gain $times $gains 3.2e-6 0.3 0.3e6 $samples]
near_relative "supply share" {lindex $fitted 0} 0.195 0.01
near_relative "slope share" {lindex $fitted 1} 0.29e-6 0.02
near_relative "slope's time constant" {lindex $fitted 2} 0.21e-6 0.03
lassign [slewed 3.2e-6 0.195 -0.29e-6 0.21e-6] times gains
near_relative "slope share of the other sign" {lindex [fit::slewing_gain $times $gains 3.2e-6 0.3 0.3e6 $samples] 1} -0.29e-6 0.02
lassign [slewed 3.2e-6 -0.1 0.15e-6 0.4e-6] times gains
near_relative "falling supply share" {lindex [fit::slewing_gain $times $gains 3.2e-6 0.3 0.3e6 $samples] 0} -0.1 0.01
lassign [slewed 3.2e-6 0.195 0.0 0.21e-6] times gains
set fitted [fit::slewing_gain $times $gains 3.2e-6 0.3 0.3e6 $samples]
near "no slope share" {lindex $fitted 1} 0.0 1e-12
near "no slope share, no time constant" {lindex $fitted 2} 0.0 1e-15
refuses "sample times out of order" {fit::slewing_gain $times $gains 3.2e-6 0.3 0.3e6 {6e-6 4.9e-6 14.9e-6 16e-6}} "*ascend*"
refuses "three sample times" {fit::slewing_gain $times $gains 3.2e-6 0.3 0.3e6 {4.9e-6 6e-6 14.9e-6}} "*four sample times*"
refuses "samples beyond the record" {fit::slewing_gain $times $gains 3.2e-6 0.3 0.3e6 {4.9e-6 6e-6 14.9e-6 30e-6}} "*outside*"
refuses "no gain" {fit::slewing_gain $times $gains 0 0.3 0.3e6 $samples} "*positive gain*"

finish
