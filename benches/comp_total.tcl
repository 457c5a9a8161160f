# Compensation total on the kit's model
source [file join [file dirname [file normalize [info script]]] comp_sum.tcl]

# check the inputs
proc refuse {message} {
    puts "comp_total: $message"
    exit 1
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        refuse "$name is not set"
    }
}
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file readable $path]} {
        refuse "no file $path"
    }
}
set handle [open $env(SIGNOFF_NETLIST)]
set netlist [read $handle]
close $handle

# find the four capacitors in the cells as simulated, then weigh each alone
if {[catch {
    set sizes [comp::sizes $netlist]
    dict for {name size} $sizes {
        puts "comp_total: $name is [join $size { x }] um"
    }
    set values [comp::simulate $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $sizes]
} message]} {
    refuse $message
}

set total 0.0
dict for {name value} $values {
    puts "${name}_ff = [format %.2f [expr {$value*1e15}]]"
    set total [expr {$total + $value}]
}
puts "total_pf = [format %.4f [expr {$total*1e12}]]"
