# Netlist writer test
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set cases tests/cases/seq_netlist
set work build/seq/test
file mkdir $work

set common [list -wrapper $cases/wrap.v -library $cases/cells.spice -top small_wrap \
    -power VDD -ground GND]

# Run the writer on one netlist; return its output file
proc write_netlist {name netlist {options ""}} {
    global common work
    set output $work/$name.spice
    file delete $output
    if {$options eq ""} {
        set options [concat [list -verilog $netlist] $common]
    }
    exec tclsh flow/seq_netlist.tcl {*}$options -o $output 2>@1
    if {![file exists $output]} {
        error "no output written"
    }
    return $output
}

# Circuit lines of a netlist, without the comments that name the tool version
proc circuit {path} {
    join [lsearch -all -inline -not [split [read_text $path] \n] {\**}] \n
}

# Check known answers
foreach name {good physical} {
    equal "$name: known answer" {
        circuit [write_netlist $name $cases/$name.v]
    } [circuit $cases/$name.expected.spice]
}

# Check that bad netlists are refused and leave no output
foreach {name pattern} {
    garbled      "*syntax error*"
    unknown_cell "*lib__mux2*not part of the design*"
    no_devices   "*lib__empty*not part of the design*"
    open_input   "*input D of * is not connected*"
    empty_output "*output SUM of * is tied to GND*"
    collision    "*differ only in case*"
    powered      "*VPWR of * is on *, not VDD*"
} {
    refuses "$name: refused" {write_netlist $name $cases/$name.v} $pattern
    equal "$name: no output" {file exists $work/$name.spice} 0
}

# Check that missing inputs are refused
refuses "missing netlist: refused" {write_netlist missing $cases/absent.v} "*can't read*absent.v*"
refuses "missing library: refused" {
    write_netlist missing_library "" [list -verilog $cases/good.v -wrapper $cases/wrap.v \
        -library $cases/absent.spice -top small_wrap -power VDD -ground GND]
} "*can't read*absent.spice*"
refuses "missing option: refused" {
    write_netlist missing_option "" [list -verilog $cases/good.v -wrapper $cases/wrap.v \
        -library $cases/cells.spice -power VDD -ground GND]
} "*missing option -top*"

finish
