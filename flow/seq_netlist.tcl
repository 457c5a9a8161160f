# Gate-level netlist to SPICE
# Usage: tclsh flow/seq_netlist.tcl -verilog FILE -library FILE -module NAME
#   -subckt NAME -power NODE -ground NODE -o FILE
#   -input {PORT NET CELL ?PIN=NET ...?} ... -output {PORT NET CELL} ...
#
# Cell ports are connected by name, in the order of the library's own .subckt
# line, because the kit's SPICE and Verilog views order them differently.
# Anything not understood stops the run, so a garbled netlist never gives a
# partial circuit. PIN=NET ties another pin of an input cell to a module net
# (an AND that holds the clock off in sleep); PORT takes the first free pin.

set bulk_pins {VGND VNB VPB VPWR}

proc fail {message} {
    puts stderr "seq_netlist: error: $message"
    exit 1
}

# Read the options
proc read_options {argv} {
    set options [dict create input {} output {}]
    foreach {key value} $argv {
        switch -- $key {
            -verilog - -library - -module - -subckt - -power - -ground - -o {
                dict set options [string range $key 1 end] $value
            }
            -input - -output {
                if {[llength $value] < 3 || ($key eq "-output" && [llength $value] != 3)} {
                    fail "$key wants {PORT NET CELL}, got '$value'"
                }
                dict lappend options [string range $key 1 end] $value
            }
            default { fail "unknown option '$key'" }
        }
    }
    if {[llength $argv] % 2} { fail "option without a value" }
    foreach key {verilog library module subckt power ground o} {
        if {![dict exists $options $key]} { fail "missing option -$key" }
    }
    return $options
}

# Read the cells' port orders and device counts from the library
proc read_library {path} {
    global devices
    if {[catch {open $path r} channel]} { fail "can't read library $path" }
    set text [read $channel]
    close $channel

    # Join continuation lines
    regsub -all {\n\+} $text { } text

    set cells [dict create]
    set devices [dict create]
    set current ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set ports {}
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            dict set cells $name $ports
            dict set devices $name 0
            set current $name
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set current ""
        } elseif {$current ne "" && [regexp {^\s*[A-Za-z]} $line]} {
            dict incr devices $current
        }
    }
    if {[dict size $cells] == 0} { fail "no .subckt in library $path" }
    return $cells
}

# Split Verilog into tokens
proc tokenize {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[bB][01xXzZ]+|[0-9]+|[()\[\];,.=:]|\S}
    return [regexp -all -inline $pattern $text]
}

# Parser state: token list and position
proc peek {} {
    global tokens position
    return [lindex $tokens $position]
}

proc next {} {
    global tokens position
    if {$position >= [llength $tokens]} { fail "unexpected end of netlist" }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc expect {wanted} {
    set token [next]
    if {$token ne $wanted} { fail "expected '$wanted', found '$token'" }
}

proc is_identifier {token} {
    return [regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $token]
}

proc identifier {} {
    set token [next]
    if {![is_identifier $token]} { fail "expected a name, found '$token'" }
    return [string trimleft $token \\]
}

# Read a net reference: name, name[bit] or a one-bit constant
proc reference {} {
    global declared
    set token [peek]
    if {[regexp {^1'[bB]([01])$} $token -> bit]} {
        next
        return [list constant $bit]
    }
    if {[regexp {^[0-9]+'} $token]} { fail "unsupported constant '$token'" }
    set name [identifier]
    if {[peek] eq "\["} {
        next
        set bit [next]
        if {![string is digit -strict $bit]} { fail "bad bit select on $name" }
        expect "\]"
        set name "$name\[$bit\]"
    }
    if {![dict exists $declared $name]} { fail "undeclared net '$name'" }
    return [list net $name]
}

# Declare one or more nets, expanding a range to its bits
proc declaration {kind} {
    global declared ports_direction
    set bits {}
    if {[peek] eq "\["} {
        next
        set high [next]
        expect :
        set low [next]
        expect "\]"
        if {![string is digit -strict $high] || ![string is digit -strict $low]} {
            fail "bad range in $kind declaration"
        }
        set step [expr {$high >= $low ? -1 : 1}]
        for {set bit $high} {1} {incr bit $step} {
            lappend bits $bit
            if {$bit == $low} break
        }
    }
    while 1 {
        set name [identifier]
        set names [expr {[llength $bits] ? [lmap bit $bits {set _ "$name\[$bit\]"}] : [list $name]}]
        foreach net $names {
            dict set declared $net 1
            if {$kind ne "wire"} { dict set ports_direction $net $kind }
        }
        set token [next]
        if {$token eq ";"} break
        if {$token ne ","} { fail "expected ',' or ';' in $kind declaration, found '$token'" }
    }
}

# Read a cell instance with connections by name
proc instance {cell} {
    global instances
    set name [identifier]
    expect (
    set pins [dict create]
    if {[peek] ne ")"} {
        while 1 {
            expect .
            set pin [identifier]
            expect (
            if {[peek] eq ")"} {
                set connection {open}
            } else {
                set connection [reference]
            }
            expect )
            if {[dict exists $pins $pin]} { fail "pin $pin of $name connected twice" }
            dict set pins $pin $connection
            set token [next]
            if {$token eq ")"} break
            if {$token ne ","} { fail "expected ',' or ')' in instance $name, found '$token'" }
        }
    } else {
        next
    }
    expect ";"
    lappend instances [list $name $cell $pins]
}

# Read the one module of the netlist
proc read_netlist {path module} {
    global tokens position declared ports_direction instances aliases
    if {[catch {open $path r} channel]} { fail "can't read netlist $path" }
    set tokens [tokenize [read $channel]]
    close $channel
    set position 0
    set declared [dict create]
    set ports_direction [dict create]
    set instances {}
    set aliases {}

    expect module
    set name [identifier]
    if {$name ne $module} { fail "module is '$name', expected '$module'" }
    expect (
    while {[next] ne ")"} {}
    expect ";"

    while 1 {
        set token [next]
        switch -- $token {
            endmodule break
            input - output - inout - wire { declaration $token }
            assign {
                set left [reference]
                expect =
                set right [reference]
                expect ";"
                lappend aliases [list $left $right]
            }
            default {
                if {![is_identifier $token]} { fail "unexpected '$token'" }
                instance [string trimleft $token \\]
            }
        }
    }
    if {[peek] ne ""} { fail "text after endmodule: '[peek]'" }
    if {[llength $instances] == 0} { fail "module $module has no cells" }
}

# Merge nets joined by assign statements
proc find {node} {
    global parent
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

proc join_nodes {first second} {
    global parent ports_direction
    set first [find $first]
    set second [find $second]
    if {$first eq $second} return
    # keep a supply or a port as the group's name
    if {[string match supply:* $second] || ([dict exists $ports_direction $second] &&
            ![string match supply:* $first])} {
        dict set parent $first $second
    } else {
        dict set parent $second $first
    }
}

# Turn a Verilog net name into a SPICE node name
proc node_name {net} {
    regsub -all {\[([0-9]+)\]} $net {_\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return "n_$name"
}

set options [read_options $argv]
set cells [read_library [dict get $options library]]
read_netlist [dict get $options verilog] [dict get $options module]
set power [dict get $options power]
set ground [dict get $options ground]

# Resolve every net to a node
set parent [dict create supply:1 supply:1 supply:0 supply:0]
foreach net [dict keys $declared] { dict set parent $net $net }
foreach pair $aliases {
    set ends {}
    foreach reference $pair {
        lassign $reference kind value
        lappend ends [expr {$kind eq "constant" ? "supply:$value" : $value}]
    }
    join_nodes {*}$ends
}
if {[find supply:1] eq [find supply:0]} { fail "assign statements short 1'b1 to 1'b0" }

proc node {reference} {
    global power ground
    lassign $reference kind value
    if {$kind eq "constant"} {
        set root supply:$value
    } else {
        set root [find $value]
    }
    if {$root eq "supply:1"} { return $power }
    if {$root eq "supply:0"} { return $ground }
    return [node_name $root]
}

# Check that no two nets share a node name
set node_owner [dict create]
foreach name [list $power $ground] { dict set node_owner [string tolower $name] "supply $name" }
foreach entry [concat [dict get $options input] [dict get $options output]] {
    set port [lindex $entry 0]
    if {[dict exists $node_owner [string tolower $port]]} { fail "port $port given twice" }
    dict set node_owner [string tolower $port] "port $port"
}
foreach net [dict keys $declared] {
    set root [find $net]
    if {[string match supply:* $root]} continue
    set key [string tolower [node_name $root]]
    if {[dict exists $node_owner $key] && [dict get $node_owner $key] ne $root} {
        fail "nets '$root' and '[dict get $node_owner $key]' both map to node [node_name $root]"
    }
    dict set node_owner $key $root
}

# Check the buffered ports against the module's ports
set buffered {}
foreach direction {input output} {
    foreach entry [dict get $options $direction] {
        lassign $entry port net
        if {![dict exists $ports_direction $net] || [dict get $ports_direction $net] ne $direction} {
            fail "module has no $direction port '$net'"
        }
        lappend buffered $net
    }
}
foreach net [dict keys $ports_direction] {
    if {$net ni $buffered} { fail "module port '$net' has no buffer" }
}

# Connect one cell by pin name
# A cell with only supply pins is a decap, kept for its capacitance, or a
# fill or tap cell, which holds no device and is left out.
proc cell_line {instance cell connections} {
    global cells devices bulk_pins power ground
    if {![dict exists $cells $cell]} { fail "cell $cell of $instance is not in the library" }
    set order [dict get $cells $cell]
    set signal_pins {}
    foreach pin $order {
        if {$pin ni $bulk_pins} { lappend signal_pins $pin }
    }
    if {[llength $signal_pins] == 0} {
        if {[dict get $devices $cell] == 0} { return "" }
    } else {
        if {[dict get $devices $cell] == 0} { fail "cell $cell of $instance has no devices in the library" }
        foreach pin $bulk_pins {
            if {$pin ni $order} { fail "cell $cell has no $pin pin" }
        }
    }
    set first_bulk [lsearch -exact $order [lindex $bulk_pins 0]]
    foreach pin [dict keys $connections] {
        if {$pin ni $order || $pin in $bulk_pins} { fail "cell $cell has no pin $pin ($instance)" }
    }
    set nodes {}
    foreach pin $order {
        switch -- $pin {
            VGND - VNB { lappend nodes $ground; continue }
            VPB - VPWR { lappend nodes $power; continue }
        }
        set is_input [expr {[lsearch -exact $order $pin] < $first_bulk}]
        if {![dict exists $connections $pin] || [dict get $connections $pin] eq "open"} {
            if {$is_input} { fail "input $pin of $instance ($cell) is not connected" }
            lappend nodes [node_name "${instance}_$pin"]
            continue
        }
        lappend nodes [dict get $connections $pin]
    }
    return "X$instance [join $nodes] $cell"
}

set lines {}
set left_out 0
set instance_names [dict create]
proc add_instance {name cell connections} {
    global lines instance_names left_out
    regsub -all {[^A-Za-z0-9_]} $name _ name
    set key [string tolower $name]
    if {[dict exists $instance_names $key]} { fail "two instances named X$name" }
    dict set instance_names $key 1
    set line [cell_line $name $cell $connections]
    if {$line eq ""} {
        incr left_out
    } else {
        lappend lines $line
    }
}

# Place the port buffers
set ports [list $power $ground]
lappend lines "* input buffers"
foreach entry [dict get $options input] {
    set extras [lassign $entry port net cell]
    lappend ports $port
    if {![dict exists $cells $cell]} { fail "cell $cell of input $port is not in the library" }
    set order [dict get $cells $cell]
    set connections [dict create [lindex $order end] [node [list net $net]]]
    foreach extra $extras {
        if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $extra -> pin other]} {
            fail "input $port: '$extra' is not PIN=NET"
        }
        if {![dict exists $declared $other]} { fail "input $port: no net '$other'" }
        dict set connections $pin [node [list net $other]]
    }
    set free {}
    foreach pin [lrange $order 0 [lsearch -exact $order VGND]-1] {
        if {![dict exists $connections $pin]} { lappend free $pin }
    }
    if {[llength $free] == 0} { fail "input $port: cell $cell has no input pin left" }
    dict set connections [lindex $free 0] $port
    add_instance buffer_$net $cell $connections
}
lappend lines "* output buffers"
foreach entry [dict get $options output] {
    lassign $entry port net cell
    lappend ports $port
    if {![dict exists $cells $cell]} { fail "cell $cell of output $port is not in the library" }
    set order [dict get $cells $cell]
    add_instance buffer_$net $cell [dict create [lindex $order 0] [node [list net $net]] [lindex $order end] $port]
}

# Place the synthesised cells
lappend lines "* logic"
foreach entry $instances {
    lassign $entry name cell pins
    set connections [dict create]
    dict for {pin reference} $pins {
        dict set connections $pin [expr {$reference eq "open" ? "open" : [node $reference]}]
    }
    add_instance $name $cell $connections
}

# Write the subcircuit
set subckt [dict get $options subckt]
set text "* [dict get $options module] at gate level\n"
set written [expr {[llength $instances] - $left_out}]
append text "* Written by flow/seq_netlist.tcl from [file tail [dict get $options verilog]]: $written cells\n"
if {$left_out} {
    append text "* $left_out fill and tap cells, which hold no device, are left out\n"
}
append text ".subckt $subckt [join $ports]\n"
append text "[join $lines \n]\n"
append text ".ends $subckt\n"
if {[catch {open [dict get $options o] w} channel]} { fail "can't write [dict get $options o]" }
puts -nonewline $channel $text
close $channel
puts "seq_netlist: [dict get $options o]: $written cells, $left_out left out, [llength $ports] ports"
