# Model parameter fits

namespace eval fit {
    variable pi [expr {acos(-1)}]
}

# a finite number: not text, nan or inf
proc fit::finite {word} {
    expr {[string is double -strict $word] && ![string match -nocase *nan* $word] && ![string match -nocase *inf* $word]}
}

# read a wrdata table: one header line of names, then rows of numbers
proc fit::table {path} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} {
        error "table $path has no rows"
    }
    set rows {}
    set width -1
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach word $line {
            if {![fit::finite $word]} {
                error "table $path: '$word' is not a number"
            }
            lappend row [expr {double($word)}]
        }
        if {$width < 0} {
            set width [llength $row]
        } elseif {[llength $row] != $width} {
            error "table $path: a row of [llength $row] values among rows of $width"
        }
        lappend rows $row
    }
    if {$width < 2} {
        error "table $path has fewer than two columns"
    }
    return $rows
}

proc fit::column {rows index} {
    set values {}
    foreach row $rows {
        if {$index >= [llength $row]} {
            error "no column $index"
        }
        lappend values [lindex $row $index]
    }
    return $values
}

# the row of a table whose first column is nearest to x
proc fit::row_at {rows x} {
    set best {}
    set distance Inf
    foreach row $rows {
        set here [expr {abs([lindex $row 0] - $x)}]
        if {$here < $distance} {
            set distance $here
            set best $row
        }
    }
    if {$distance > 1e-6*abs($x) + 1e-12} {
        error "no row at $x (nearest is $distance away)"
    }
    return $best
}

# y at x, linear between the points either side; xs ascending
proc fit::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "interpolation needs two or more pairs"
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set slack [expr {1e-9*(abs($first) + abs($last))}]
    if {$x < $first - $slack || $x > $last + $slack} {
        error "$x lies outside $first .. $last"
    }
    set x [expr {min(max(double($x), $first), $last)}]
    for {set k 1} {$k < $count} {incr k} {
        set x1 [lindex $xs $k]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$k - 1}]]
            set y0 [lindex $ys [expr {$k - 1}]]
            set y1 [lindex $ys $k]
            if {$x1 <= $x0} {
                error "x is not ascending at $x1"
            }
            return [expr {$y0 + ($y1 - $y0)*($x - $x0)/double($x1 - $x0)}]
        }
    }
}

# x where y first reaches level, linear between samples
proc fit::crossing {xs ys level} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a crossing needs two or more pairs"
    }
    for {set k 1} {$k < $count} {incr k} {
        set y0 [lindex $ys [expr {$k - 1}]]
        set y1 [lindex $ys $k]
        if {($y0 - $level)*($y1 - $level) <= 0 && $y1 != $y0} {
            set x0 [lindex $xs [expr {$k - 1}]]
            set x1 [lindex $xs $k]
            return [expr {$x0 + ($level - $y0)*($x1 - $x0)/double($y1 - $y0)}]
        }
    }
    error "never reaches $level"
}

# saturation level L of L tanh(gain x / L) that gives response at x
proc fit::limit {gain x response} {
    set linear [expr {$gain*$x}]
    if {$linear <= 0 || $response <= 0} {
        error "a limit needs a positive drive and response (drive $linear, response $response)"
    }
    if {$response >= $linear} {
        error "response $response is not below the linear drive $linear: no saturation"
    }
    # L tanh(linear/L) rises with L from 0 towards linear
    set low [expr {$response}]
    set high [expr {$response*1e6}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        if {$middle*tanh($linear/$middle) < $response} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low*$high)}]
}

# frequency where a magnitude falls 3 dB below its first value, log-linear
proc fit::pole {freqs mags} {
    set target [expr {[lindex $mags 0]/sqrt(2)}]
    if {[lindex $mags 0] <= 0} {
        error "a pole needs a positive low-frequency magnitude"
    }
    set logs {}
    foreach f $freqs m $mags {
        if {$f <= 0 || $m <= 0} {
            error "a pole needs positive frequencies and magnitudes"
        }
        lappend logs [expr {log10($f)}]
    }
    set found [crossing $logs $mags $target]
    return [expr {pow(10, $found)}]
}

# frequency where a complex response's phase passes 45 degrees (real = imaginary in size)
proc fit::corner {freqs reals imags} {
    set logs {}
    set ratios {}
    foreach f $freqs re $reals im $imags {
        if {$f <= 0 || $im == 0} {
            error "a corner needs positive frequencies and a non-zero imaginary part"
        }
        lappend logs [expr {log10($f)}]
        lappend ratios [expr {abs($re/$im)}]
    }
    return [expr {pow(10, [crossing $logs $ratios 1.0])}]
}

# Cff across the top resistor and Cfb to ground from FB/VOUT = h at omega
proc fit::divider {h_re h_im omega rtop rbottom} {
    if {$h_im == 0 || $omega <= 0 || $rtop <= 0 || $rbottom <= 0} {
        error "divider fit needs a complex ratio, a frequency and two resistors"
    }
    set gtop [expr {1.0/$rtop}]
    set gsum [expr {1.0/$rtop + 1.0/$rbottom}]
    # (gtop - h gsum)/(j omega) = cff (h - 1) + cfb h
    set r_re [expr {-$h_im*$gsum/$omega}]
    set r_im [expr {-($gtop - $h_re*$gsum)/$omega}]
    set cff [expr {$r_im*$h_re/$h_im - $r_re}]
    set cfb [expr {$r_im/$h_im - $cff}]
    if {$cff < 0 || $cfb < 0} {
        error "divider fit gives a negative capacitance (cff $cff, cfb $cfb)"
    }
    list $cff $cfb
}

# first-order high-pass of a sampled signal with time constant tau
proc fit::highpass {times values tau} {
    if {$tau <= 0} {
        error "a high-pass needs a positive time constant"
    }
    set out [list 0.0]
    set last [lindex $values 0]
    set state 0.0
    foreach t [lrange $times 1 end] v [lrange $values 1 end] previous [lrange $times 0 end-1] {
        set state [expr {$state*exp(-($t - $previous)/$tau) + ($v - $last)}]
        set last $v
        lappend out $state
    }
    return $out
}

# device law I = is ln^2(1 + exp((v - vt)/(2 nut)))
proc fit::softplus {x} {
    expr {$x > 30 ? $x : log(1 + exp($x))}
}

proc fit::law {is vt nut v} {
    set f [softplus [expr {($v - $vt)/(2*$nut)}]]
    expr {$is*$f*$f}
}

proc fit::law_gm {is vt nut v} {
    set x [expr {($v - $vt)/(2*$nut)}]
    expr {$is*[softplus $x]/(1 + exp(-$x))/$nut}
}

# is, vt, nut of the law through current i0 with slope gm0 at v0, and current i1 at v1
proc fit::device {v0 i0 gm0 v1 i1} {
    if {$i0 <= 0 || $gm0 <= 0 || $i1 <= 0} {
        error "a device fit needs positive currents and slope"
    }
    set dv [expr {$v1 - $v0}]
    if {$dv <= 0 || $i1 <= $i0} {
        error "a device fit needs a second point above the first"
    }
    set square [expr {pow(1 + $gm0*$dv/(2*$i0), 2)}]
    set exponential [expr {$gm0*$dv/$i0 > 700 ? Inf : exp($gm0*$dv/$i0)}]
    set ratio [expr {$i1/$i0}]
    if {$ratio <= $square || $ratio >= $exponential} {
        error "current ratio $ratio lies outside square law $square .. exponential $exponential"
    }
    # growth from v0 to v1 rises with nut, from the square law to the exponential
    set low 1e-6
    set high [expr {$i0/$gm0}]
    for {set step 0} {$step < 100} {incr step} {
        set nut [expr {0.5*($low + $high)}]
        lassign [device_at $i0 $gm0 $nut] is x0
        set grown [expr {pow([softplus [expr {$x0 + $dv/(2*$nut)}]]/[softplus $x0], 2)}]
        if {$grown < $ratio} {
            set low $nut
        } else {
            set high $nut
        }
    }
    set nut [expr {0.5*($low + $high)}]
    lassign [device_at $i0 $gm0 $nut] is x0
    list $is [expr {$v0 - 2*$nut*$x0}] $nut
}

# is and x0 of the law with current i0 and slope gm0 for a given nut
proc fit::device_at {i0 gm0 nut} {
    set target [expr {$gm0*$nut/$i0}]
    # gm nut / I = sigmoid(x) / softplus(x), falling from 1 to 0 as x rises
    set low -40.0
    set high 1e4
    for {set step 0} {$step < 200} {incr step} {
        set x [expr {0.5*($low + $high)}]
        set shape [expr {1.0/(1 + exp(-$x))/[softplus $x]}]
        if {$shape > $target} {
            set low $x
        } else {
            set high $x
        }
    }
    set x [expr {0.5*($low + $high)}]
    list [expr {$i0/pow([softplus $x], 2)}] $x
}

# a device law whose rest current is unknown: slope gm0 at v0, and the rises
# rise1 at v1 and rise2 at v2 (v0 < v1 < v2) above the rest current. The law
# passes through gm0 and rise2 exactly; the rest current is the one, on a
# grid, whose rise at v1 is nearest rise1, and that must be within 5 %.
proc fit::device_rise {v0 gm0 v1 rise1 v2 rise2} {
    if {!($v0 < $v1 && $v1 < $v2) || $gm0 <= 0 || $rise1 <= 0 || $rise2 <= $rise1} {
        error "a rise fit needs ascending points with rising currents"
    }
    set linear [expr {$gm0*($v2 - $v0)}]
    set best {}
    set error Inf
    for {set step 0} {$step <= 400} {incr step} {
        set i0 [expr {$linear*pow(10, -4 + 0.02*$step)}]
        if {[catch {device $v0 $i0 $gm0 $v2 [expr {$i0 + $rise2}]} law]} {
            continue
        }
        lassign $law is vt nut
        set here [expr {abs([law $is $vt $nut $v1] - $i0 - $rise1)}]
        if {$here < $error} {
            set error $here
            set best [concat $law $i0]
        }
    }
    if {![llength $best]} {
        error "no device law rises as measured"
    }
    if {$error > 0.05*$rise1} {
        error "the nearest law misses the rise at $v1 by [expr {100.0*$error/$rise1}] %"
    }
    return $best
}

# a SPICE number with its scale suffix (8f, 1.5meg, 2k)
proc fit::spice_number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$} $word -> value suffix]} {
        error "'$word' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    expr {$value*[dict get $scales [string tolower $suffix]]}
}

# the value of largest magnitude, with its sign
proc fit::worst {values} {
    if {![llength $values]} {
        error "no values to pick the worst of"
    }
    set worst {}
    foreach value $values {
        if {![fit::finite $value]} {
            error "'$value' is not a number"
        }
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return [expr {double($worst)}]
}

# a signed figure against its reference in percent, positive when larger in the
# reference's direction; a figure of the other sign comes out below -100 %
proc fit::error_pct {value reference} {
    foreach number [list $value $reference] {
        if {![fit::finite $number]} {
            error "'$number' is not a number"
        }
    }
    if {$reference == 0} {
        error "a reference of zero gives no relative error"
    }
    expr {100.0*($value/double($reference) - 1)}
}

# time constant of a settling from its first sample towards its last: the time
# at which the distance from the last value has fallen to 1/e
proc fit::settling {times values} {
    if {[llength $times] < 3 || [llength $times] != [llength $values]} {
        error "a settling needs three or more pairs"
    }
    set final [lindex $values end]
    set start [expr {[lindex $values 0] - $final}]
    if {$start == 0} {
        error "a settling needs a start away from its final value"
    }
    set shares {}
    foreach value $values {
        lappend shares [expr {($value - $final)/$start}]
    }
    expr {[crossing $times $shares [expr {exp(-1)}]] - [lindex $times 0]}
}

# a gain sampled while the supply steps up and back by step volts at slope V/s:
# its share per volt of supply (kv), its share per V/s of slope (kr) and the
# time constant with which the slope's share settles (tau). samples gives the
# times of the level before the rise, the end of the rise, the level before the
# fall and the end of the fall.
proc fit::slewing_gain {times gains gain step slope samples} {
    if {[llength $samples] != 4} {
        error "a slewing gain needs four sample times"
    }
    if {!($gain > 0) || !($step > 0) || !($slope > 0)} {
        error "a slewing gain needs a positive gain, step and slope"
    }
    lassign $samples t_low t_rising t_high t_falling
    if {!($t_low < $t_rising && $t_rising < $t_high && $t_high < $t_falling)} {
        error "the sample times must ascend"
    }
    foreach name {low rising high falling} {
        set at($name) [interpolate $times $gains [set t_$name]]
    }
    set kv [expr {($at(high) - $at(low))/($step*$gain)}]
    set kr [expr {(($at(rising) - $at(high)) - ($at(falling) - $at(low)))/(2*$gain*$slope)}]
    # a slope share under 0.1 % of the gain has no settling to time: tau is then 0
    if {abs($at(rising) - $at(high)) < 1e-3*$gain} {
        return [list $kv $kr 0.0]
    }
    set after {}
    set values {}
    foreach t $times value $gains {
        if {$t >= $t_rising && $t <= $t_high} {
            lappend after $t
            lappend values $value
        }
    }
    list $kv $kr [settling $after $values]
}
