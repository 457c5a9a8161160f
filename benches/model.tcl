# Model bench: block simulations, parameters, model against transistors
source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

set root [pwd]
set decks [file join $root benches model]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "model: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set vin [expr {double($env(SIGNOFF_VDD))}]
set pi [expr {acos(-1)}]

# write a deck from its template and run it, one ngspice at a time
proc simulate {name substitutions} {
    global decks folder env
    set handle [open [file join $decks $name.sp]]
    set text [read $handle]
    close $handle
    set text [string map [concat [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $::root] $substitutions] $text]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {
        error "deck $name: $left is not filled in"
    }
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    set log [file join $folder $name.log]
    puts "model: running $name"
    set failed [catch {
        cd $folder
        exec ngspice -b $deck >& $log
    } message]
    cd $::root
    set handle [open $log]
    set output [read $handle]
    close $handle
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small|no such vector|failed!$} $line]} {
            error "deck $name: [string trim $line] (see $log)"
        }
    }
    if {$failed} {
        error "deck $name: ngspice failed: $message (see $log)"
    }
    return $output
}

# a value that a deck echoed as "name = number"
proc echoed {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value] || ![string is double -strict $value]} {
        error "no value of $name"
    }
    return $value
}

proc table {name} {
    fit::table [file join $::folder $name.data]
}

# a complex column pair of an AC table at one frequency
proc complex_at {rows frequency column} {
    set row [fit::row_at $rows $frequency]
    list [lindex $row [expr {2*$column - 1}]] [lindex $row [expr {2*$column}]]
}

# the value of a DC sweep's column at one point
proc swept {rows x {column 1}} {
    fit::interpolate [fit::column $rows 0] [fit::column $rows $column] $x
}

proc positive_value {name value} {
    if {!($value > 0)} {
        error "$name came out as $value, not positive"
    }
    return $value
}

set parameters [dict create]
set status [catch {
    # wire loads that ldo_core adds between the cells
    set handle [open [file join $root spice ldo_core.spice]]
    set core [read $handle]
    close $handle
    set wires [dict create]
    foreach {all net farads} [regexp -all -inline -line {^Cw_\w+\s+(\S+)\s+VSS\s+(\S+)} $core] {
        dict set wires [string toupper $net] [fit::spice_number $farads]
    }
    foreach net {N1 VG FB SNS} {
        if {![dict exists $wires $net]} {
            error "ldo_core has no wire load on $net"
        }
    }

    # operating points of the transistor core at both loads
    set output [simulate core_op {}]
    foreach name {vout_light vn1_light vg_light vout_heavy vg_heavy} {
        set $name [echoed $output $name]
    }
    set common [list @VIN@ $vin @CW_N1@ [dict get $wires N1] @CW_VG@ [dict get $wires VG] @CW_FB@ [dict get $wires FB] \
        @VN1@ $vn1_light @VG@ $vg_light @VOUT@ $vout_light @VG_LIGHT@ $vg_light @VG_HEAVY@ $vg_heavy \
        @N1_FROM@ [expr {$vn1_light - 0.4}] @N1_TO@ [expr {$vn1_light + 0.4}] \
        @VOUT_FROM@ [expr {$vout_light - 0.02}] @VOUT_TO@ [expr {$vout_light + 0.02}] @VOUT_LOW@ [expr {$vout_light - 0.4}]]

    # error amplifier
    simulate erramp $common
    set low 1e3
    set high 1e6
    set rows [table erramp_input_ac]
    set gm1 [positive_value gm1 [lindex [complex_at $rows $low 1] 0]]
    set c_inp [positive_value c_inp [expr {-[lindex [complex_at $rows $high 2] 1]/(2*$pi*$high)}]]
    set rows [table erramp_n1_ac]
    set r1 [expr {1.0/[positive_value g1 [expr {-[lindex [complex_at $rows $low 1] 0]}]]}]
    set c1_amp [positive_value c1 [expr {-[lindex [complex_at $rows $high 1] 1]/(2*$pi*$high)}]]
    set gm2 [positive_value gm2 [lindex [complex_at $rows $low 2] 0]]
    set rows [table erramp_vg_ac]
    set r2 [expr {1.0/[positive_value g2 [expr {-[lindex [complex_at $rows $low 1] 0]}]]}]
    # supply into N1 and VG. N1's capacitance to VIN is read at 100 kHz, where the
    # supply rows are judged, because the folded cascode's share of it falls by a
    # third towards 1 MHz.
    set band 1e5
    set rows [table erramp_vin_ac]
    set k1 [expr {[lindex [complex_at $rows $low 1] 0]*$r1}]
    set c1_vin_amp [expr {[lindex [complex_at $rows $band 1] 1]/(2*$pi*$band)}]
    set kvg [expr {([lindex [complex_at $rows $low 2] 0] + $gm2)*$r2}]
    set rows [table erramp_input]
    set rest [swept $rows 0.5]
    set i1_up [fit::limit $gm1 0.1 [expr {[swept $rows 0.6] - $rest}]]
    set i1_down [fit::limit $gm1 0.1 [expr {$rest - [swept $rows 0.4]}]]
    set rows [table erramp_n1]
    set rest [swept $rows $vn1_light]
    set i2_up [fit::limit $gm2 0.4 [expr {[swept $rows [expr {$vn1_light + 0.4}]] - $rest}]]
    set vsg2 [expr {$vin - $vn1_light}]
    lassign [fit::device_rise $vsg2 $gm2 [expr {$vsg2 + 0.2}] [expr {$rest - [swept $rows [expr {$vn1_light - 0.2}]]}] \
        [expr {$vsg2 + 0.4}] [expr {$rest - [swept $rows [expr {$vn1_light - 0.4}]]}]] is2 vt2 nut2 i2

    # gm1 while VIN slews 0.3 V in 1 us, both ways, N1 and VG riding on VIN
    simulate erramp_ramp [list @VSG_N1@ [expr {$vin - $vn1_light}] @VSG_VG@ [expr {$vin - $vg_light}]]
    set rows [table erramp_ramp]
    lassign [fit::slewing_gain [fit::column $rows 0] [fit::column $rows 1] $gm1 0.3 0.3e6 {4.9e-6 6e-6 14.9e-6 16e-6}] kv1 kr1 t_r1
    if {$t_r1 == 0} {
        puts "model: gm1 has no share of VIN's slope; its lag is left at 10 ns"
        set t_r1 10e-9
    }

    # feedback amplifier and gm4
    simulate afb $common
    set rows [table afb_input_ac]
    set av [positive_value av [lindex [complex_at $rows $low 1] 0]]
    set magnitudes {}
    foreach row $rows {
        lappend magnitudes [expr {hypot([lindex $row 1], [lindex $row 2])}]
    }
    set av_pole [fit::pole [fit::column $rows 0] $magnitudes]
    set cm [positive_value cm [expr {[lindex [complex_at $rows $low 2] 1]/(2*$pi*$low*$av)}]]
    set c_snsi [positive_value c_snsi [expr {-[lindex [complex_at $rows $high 3] 1]/(2*$pi*$high)}]]
    set rows [table afb_n1_ac]
    set rv [positive_value rv [expr {[lindex [complex_at $rows $low 1] 1]/(2*$pi*$low*$cm)}]]
    lassign [complex_at $rows $high 1] x_re x_im
    set c_n1_afb [positive_value c_n1_afb [expr {(-[lindex [complex_at $rows $high 2] 1] - 2*$pi*$high*$cm*(1 - $x_re))/(2*$pi*$high)}]]
    set gm4 [positive_value gm4 [expr {-[lindex [complex_at $rows $low 3] 0]}]]
    set rows [table afb_vin_ac]
    set kx [lindex [complex_at $rows $low 1] 0]
    lassign [complex_at $rows $band 1] x_re -
    set c_n1_vin_afb [expr {([lindex [complex_at $rows $band 2] 1] - 2*$pi*$band*$cm*$x_re)/(2*$pi*$band)}]
    set g4_vin [expr {[lindex [complex_at $rows $low 3] 0] - $gm4}]
    set rows [table afb_input]
    set vx [swept $rows 0.5]
    set x_low [swept $rows 0.4]
    set x_high [swept $rows 0.6]
    if {!($x_low < $vx && $vx < $x_high)} {
        error "X does not rise with SNSI ($x_low, $vx, $x_high)"
    }
    set rows [table afb_n1]
    set i4_return [positive_value i4_return [expr {-[lindex $rows end 1]}]]
    set i4 [positive_value i4 [expr {[swept $rows $vn1_light] + $i4_return}]]
    set vsg4 [expr {$vin - $vn1_light}]
    lassign [fit::device $vsg4 $i4 $gm4 [expr {$vsg4 + 0.3}] [expr {[swept $rows [expr {$vn1_light - 0.3}]] + $i4_return}]] is4 vt4 nut4

    # pass device, its gate and the divider
    set output [simulate pass $common]
    set divider_current [expr {-[echoed $output divider_current]}]
    set rdiv [expr {$vout_light/[positive_value divider_current $divider_current]}]
    set beta [expr {[echoed $output divider_fb]/$vout_light}]
    set rows [table pass_gate]
    set i_light [positive_value i_light [expr {[swept $rows $vg_light] + $divider_current}]]
    set i_heavy [positive_value i_heavy [expr {[swept $rows $vg_heavy] + $divider_current}]]
    set rows [table pass_gate_light]
    lassign [complex_at $rows $high 1] - y_im
    lassign [complex_at $rows $high 2] out_re out_im
    set gm3_light [positive_value gm3_light [expr {-$out_re}]]
    set cgd [positive_value cgd [expr {$out_im/(2*$pi*$high)}]]
    set cg_light [positive_value cg_light [expr {-$y_im/(2*$pi*$high) - $cgd}]]
    set rows [table pass_gate_heavy]
    lassign [complex_at $rows $high 1] - y_im
    set gm3_heavy [positive_value gm3_heavy [expr {-[lindex [complex_at $rows $high 2] 0]}]]
    set cg_heavy [positive_value cg_heavy [expr {-$y_im/(2*$pi*$high) - $cgd}]]
    lassign [fit::device [expr {$vin - $vg_light}] $i_light $gm3_light [expr {$vin - $vg_heavy}] $i_heavy] is3 vt3 nut3
    set rows [table pass_output]
    set slope [expr {([swept $rows [expr {$vout_light + 0.02}]] - [swept $rows [expr {$vout_light - 0.02}]])/0.04}]
    set ro [expr {1.0/[positive_value go3 [expr {-$slope - 1.0/$rdiv}]]}]
    set rows [table pass_divider]
    set row [fit::row_at $rows 10e6]
    lassign [fit::divider [lindex $row 1] [lindex $row 2] [expr {2*$pi*10e6}] [expr {$rdiv*(1 - $beta)}] [expr {$rdiv*$beta}]] cff cfb_pass
    set cfb [expr {$cfb_pass + $c_inp + $c_snsi + [dict get $wires SNS]}]

    # slew path
    simulate sre $common
    set rows [table sre_ac]
    set ca [positive_value ca [expr {-[lindex [complex_at $rows $low 1] 1]/(2*$pi*$low)}]]
    set reals {}
    set imags {}
    foreach row $rows {
        lappend reals [expr {-[lindex $row 1]}]
        lappend imags [expr {-[lindex $row 2]}]
    }
    set ra [expr {1.0/(2*$pi*[fit::corner [fit::column $rows 0] $reals $imags]*$ca)}]
    set rows [table sre_tran]
    set times {}
    set drops {}
    set pulls {}
    set rest [expr {-[lindex $rows 0 2]}]
    foreach row $rows {
        if {[lindex $row 0] < 1e-6} {
            continue
        }
        lappend times [lindex $row 0]
        lappend drops [expr {$vout_light - [lindex $row 1]}]
        lappend pulls [expr {-[lindex $row 2] - $rest}]
    }
    set sensed [fit::highpass $times $drops [expr {$ra*$ca}]]
    set drop_sre [fit::crossing $sensed $pulls 1e-6]
    set i_sre 1e-6
    set v_sre [positive_value v_sre [expr {([fit::crossing $sensed $pulls 10e-6] - $drop_sre)/log(10)}]]
    set top [lindex $pulls end]
    set expected [expr {$i_sre*exp(([lindex $sensed end] - $drop_sre)/$v_sre)}]
    set i_sre_max [expr {$top < 0.95*$expected ? 1.0/(1.0/$top - 1.0/$expected) : 1e-3}]

    # model card
    set names {rdiv beta cff cfb gm1 r1 c1 i1_up i1_down vn1 gm2 r2 i2_up i2 is2 vt2 nut2
        i_light i_heavy is3 vt3 nut3 ro vsd_fit cg_light cg_heavy cgd
        av av_pole rv cm vx x_low x_high is4 vt4 nut4 i4_return ca ra i_sre v_sre drop_sre i_sre_max
        k1 c1_vin kvg kx g4_vin kv1 kr1 t_r1 vin_fit}
    set vn1 $vn1_light
    set vin_fit $vin
    set c1 [expr {$c1_amp + $c_n1_afb}]
    set c1_vin [positive_value c1_vin [expr {$c1_vin_amp + $c_n1_vin_afb}]]
    if {$c1_vin > $c1} {
        error "N1's capacitance to VIN ($c1_vin) exceeds its whole capacitance ($c1)"
    }
    set vsd_fit [expr {$vin - $vout_light}]
    set card ".model tahr_ldo_fit tahr_ldo"
    foreach name $names {
        append card "\n+ $name=[format %.6g [set $name]]"
    }
    set handle [open [file join $folder tahr_ldo_fit.spice] w]
    puts $handle "* tahr_ldo parameters at corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {given}}], written by benches/model.tcl"
    puts $handle $card
    close $handle

    # the same load step on the transistors and on the model
    set transistors [echoed [simulate step_core {}] undershoot_mv]
    set model [echoed [simulate step_model [list @PARAMETERS@ [file join $folder tahr_ldo_fit.spice]]] undershoot_mv]
    positive_value "the transistors' undershoot" $transistors

    # supply rejection and the return ratio at the tap, 100 kHz, 0.1 and 10 mA
    set divider [list @PARAMETERS@ [file join $folder tahr_ldo_fit.spice] @RTOP@ [expr {$rdiv*(1 - $beta)}] \
        @RBOTTOM@ [expr {$rdiv*$beta}] @CFF@ $cff @CFB@ $cfb]
    set result(core) [simulate psr_core {}]
    set result(model) [simulate psr_model $divider]
    set psr_errors {}
    foreach load {light heavy} {
        foreach side {core model} {
            set psr($side,$load) [echoed $result($side) psr_${load}_db]
            set loop($side,$load) [echoed $result($side) loop_${load}_db]
        }
        lappend psr_errors [expr {$psr(model,$load) - $psr(core,$load)}]
    }
    set psr_err [fit::worst $psr_errors]

    # line step, 1 and 10 mA, up and down
    set result(core) [simulate line_core {}]
    set result(model) [simulate line_model $divider]
    set line_errors {}
    foreach load {light heavy} {
        foreach edge {up down} {
            foreach side {core model} {
                set line($side,$load,$edge) [echoed $result($side) line_${edge}_${load}_mv]
            }
            lappend line_errors [fit::error_pct $line(model,$load,$edge) $line(core,$load,$edge)]
        }
    }
    set line_err [fit::worst $line_errors]
} message]
if {$status} {
    puts "model: a block simulation or fit failed: $message"
    puts $errorInfo
    exit 1
}

# parameters, then the figures
foreach name $names {
    puts "$name = [format %.6g [set $name]]"
}
foreach name {gm3_light gm3_heavy gm4 i4 c_inp c_snsi} {
    puts "$name = [format %.6g [set $name]]"
}
puts "core_vout_light_v = [format %.5g $vout_light]"
puts "core_vout_heavy_v = [format %.5g $vout_heavy]"
puts "transistor_undershoot_mv = [format %.4g $transistors]"
puts "model_undershoot_mv = [format %.4g $model]"
puts "undershoot_err_pct = [format %.4g [expr {100.0*($model - $transistors)/$transistors}]]"
foreach load {light heavy} {
    foreach side {core model} {
        puts "${side}_psr_100k_${load}_db = [format %.4g $psr($side,$load)]"
        puts "${side}_loop_100k_${load}_db = [format %.4g $loop($side,$load)]"
    }
}
puts "psr_err_db = [format %.4g $psr_err]"
foreach load {light heavy} {
    foreach edge {up down} {
        foreach side {core model} {
            puts "${side}_line_${edge}_${load}_mv = [format %.4g $line($side,$load,$edge)]"
        }
    }
}
puts "line_err_pct = [format %.4g $line_err]"
