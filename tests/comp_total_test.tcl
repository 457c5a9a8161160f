# Compensation total tests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches comp_sum.tcl]
set cases [file join $root tests cases comp_total]
set netlist [read_text [file join $cases cells.spice]]
set pi [expr {acos(-1)}]

# a netlist with one line replaced
proc edited {from to} {
    set text [string map [list $from $to] $::netlist]
    if {$text eq $::netlist} {
        error "test netlist has no '$from'"
    }
    return $text
}

# sizes found in both netlist styles
puts "comp_total: finding the capacitors"
set sizes [comp::sizes $netlist]
equal "Cm from an extracted line, l before w" {dict get $sizes cm} {7.5 7.5}
equal "Cf across a continuation line, w before l" {dict get $sizes cf} {25.6 20.0}
equal "C1 beside capacitors to VSS" {dict get $sizes c1} {10.0 10.0}
equal "Ca with its nets in the other order" {dict get $sizes ca} {13.2 13.2}
equal "four parts in order" {dict keys $sizes} {cm cf c1 ca}
refuses "missing capacitor" {comp::sizes [edited "XC1 FB VOUT" "XC1 FB VSS"]} "*c1 in ldo_pass: 0 MIM*FB and VOUT*"
refuses "capacitor twice" {comp::sizes [edited "XCCL CLG VSS" "XCCL VG VOUT"]} "*cf in ldo_pass: 2 MIM*"
refuses "missing cell" {comp::sizes [edited ".subckt ldo_sre" ".subckt ldo_other"]} "*no ldo_sre*"
refuses "cell without its end" {comp::sizes [edited ".ends ldo_sre" ""]} "*no .ends*"
refuses "garbled width" {comp::sizes [edited "l=7.5 w=7.5" "l=7.5 w=7.5x"]} "*'7.5x' is not*"
refuses "width with a scale suffix" {comp::sizes [edited "w=10 l=10" "w=10u l=10"]} "*'10u' is not*"
refuses "missing length" {comp::sizes [edited "l=13.2 w=13.2" "w=13.2"]} "*without l*"
refuses "multiplied capacitor" {comp::sizes [edited "l=13.2 w=13.2" "l=13.2 w=13.2 m=2"]} "*m=2*"

# capacitance from the source current at 1 V
puts "comp_total: capacitance from a current"
near_relative "1 pF at 1 kHz" {comp::capacitance 0 [expr {-2*$pi*1e3*1e-12}] 1e3} 1e-12 1e-9
near_relative "117 fF at 10 kHz" {comp::capacitance 0 [expr {-2*$pi*1e4*117e-15}] 1e4} 117e-15 1e-9
refuses "current of the wrong sign" {comp::capacitance 0 [expr {2*$pi*1e3*1e-12}] 1e3} "*not a capacitor*"
refuses "resistive current" {comp::capacitance 1e-9 -1e-9 1e3} "*real part*"
refuses "garbled current" {comp::capacitance 0 nan- 1e3} "*not a number*"
refuses "zero frequency" {comp::capacitance 0 -1e-9 0} "*not positive*"

# ngspice's lines
puts "comp_total: reading ngspice's output"
set output "Circuit: x\ncurrent cm 0 -6.283185e-09\ncurrent ca 0 -3.141593e-09\n"
near_relative "first part" {dict get [comp::read_output $output {cm ca}] cm} 1e-12 1e-6
near_relative "second part" {dict get [comp::read_output $output {cm ca}] ca} 0.5e-12 1e-6
refuses "a part without its line" {comp::read_output $output {cm cf ca}} "*no current for cf*"
refuses "a part twice" {comp::read_output "$output\ncurrent cm 0 -1e-9\n" {cm ca}} "*cm reported twice*"
refuses "an unasked part" {comp::read_output $output {cm}} "*expected cm*"

# the whole path on a capacitor of known value
puts "comp_total: ngspice on a 2 fF/um^2 model"
set folder [file join $root build tests comp_total]
file mkdir $folder
if {[catch {comp::simulate $folder [file join $cases area_model.spice] $sizes} values]} {
    report "simulation on the known model" 0 $values
} else {
    near_relative "Cm 7.5 x 7.5 um" {dict get $values cm} 112.5e-15 1e-4
    near_relative "Cf 25.6 x 20 um" {dict get $values cf} 1024e-15 1e-4
    near_relative "C1 10 x 10 um" {dict get $values c1} 200e-15 1e-4
    near_relative "Ca 13.2 x 13.2 um" {dict get $values ca} 348.48e-15 1e-4
}
refuses "simulation without its model" {comp::simulate $folder [file join $cases no_such_model.spice] $sizes} "*ngspice*"

finish
