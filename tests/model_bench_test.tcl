# Model bench failure tests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests model_bench]
file delete -force $scratch
file mkdir $scratch

# run the bench with an environment; it must exit non-zero and say why
proc must_fail {name settings pattern} {
    global root env
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        unset -nocomplain env($variable)
    }
    foreach {variable value} $settings {
        set env($variable) $value
    }
    set status [catch {exec tclsh [file join $root benches model.tcl] 2>@1} output]
    foreach {variable value} $settings {
        unset env($variable)
    }
    report $name [expr {$status && [string match $pattern $output]}] "exit status $status, output: [string range $output 0 300]"
}

puts "model bench: no corner given"
must_fail "no environment" {} "*SIGNOFF_HEADER is not set*"

puts "model bench: a netlist that is not there"
set header [file join $scratch header.spice]
set handle [open $header w]
puts $handle "* empty header\n.param vdd=1.8"
close $handle
must_fail "missing netlist" [list SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $scratch absent.spice] \
    SIGNOFF_DIR $scratch SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt] "*block simulation or fit failed*core_op*"

finish
