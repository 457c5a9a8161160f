# Gate-level SPICE netlist through Yosys

proc fail {message} {
    puts stderr "seq_netlist: error: $message"
    exit 1
}

# Pins after the supply and bulk pins are outputs, as in every kit cell
proc is_output {ports pin} {
    set first [lsearch -exact $ports VGND]
    expr {$first >= 0 && [lsearch -exact $ports $pin] > $first}
}

# Read the options
set usage "-verilog FILE -wrapper FILE -library FILE -top NAME -power NODE -ground NODE -o FILE"
if {[llength $argv] % 2} {
    fail "usage: tclsh flow/seq_netlist.tcl $usage"
}
set options [dict create]
foreach {key value} $argv {
    if {$key ni {-verilog -wrapper -library -top -power -ground -o}} {
        fail "unknown option '$key'; usage: $usage"
    }
    dict set options [string range $key 1 end] $value
}
foreach key {verilog wrapper library top power ground o} {
    if {![dict exists $options $key]} {
        fail "missing option -$key"
    }
}
dict with options {}
file delete $o
foreach path [list $verilog $wrapper $library] {
    if {![file readable $path]} {
        fail "can't read $path"
    }
}

# Read each cell's ports and device count from the kit's SPICE library
set channel [open $library r]
set text [read $channel]
close $channel
regsub -all {\n\+} $text { } text
set cells [dict create]
set devices [dict create]
set current ""
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
        dict set cells $name [lsearch -all -inline -not $rest *=*]
        dict set devices $name 0
        set current $name
    } elseif {[regexp -nocase {^\s*\.ends} $line]} {
        set current ""
    } elseif {$current ne "" && [regexp {^\s*[A-Za-z]} $line]} {
        dict incr devices $current
    }
}
if {[dict size $cells] == 0} {
    fail "no .subckt in $library"
}

# Declare the cells to Yosys in their SPICE port order
# The kit's Verilog models order ports otherwise (Q first). Supply and bulk
# pins default to the rails, so write_spice names them by -pos and -neg.
# Fill and tap cells hold no device and are removed; decaps stay.
set bulk {VGND 1'b0 VNB 1'b0 VPB 1'b1 VPWR 1'b1}
set physical {}
set blackboxes ""
dict for {cell ports} $cells {
    set signals 0
    foreach pin $ports {
        incr signals [expr {![dict exists $bulk $pin]}]
    }
    if {[dict get $devices $cell] == 0} {
        if {$signals == 0} {
            lappend physical $cell
        }
        continue
    }
    set declarations {}
    foreach pin $ports {
        if {[dict exists $bulk $pin]} {
            lappend declarations "input $pin = [dict get $bulk $pin]"
        } elseif {[is_output $ports $pin]} {
            lappend declarations "output $pin"
        } else {
            lappend declarations "input $pin"
        }
    }
    append blackboxes "(* blackbox *)\nmodule $cell ([join $declarations {, }]);\nendmodule\n"
}

# Run Yosys
set work [file rootname $o].yosys
file mkdir $work
set channel [open $work/cells.v w]
puts -nonewline $channel $blackboxes
close $channel
set script [list \
    "read_verilog -sv $work/cells.v" \
    "read_verilog $verilog" \
    "read_verilog $wrapper"]
if {[llength $physical]} {
    lappend script "delete [join [lmap cell $physical {set cell t:$cell}]]"
}
lappend script \
    "hierarchy -check -top $top" \
    "flatten" \
    "setattr -set keep 1 t:*" \
    "opt_clean -purge" \
    "check -assert" \
    "setattr -mod -unset top $top" \
    "write_spice -neg $ground -pos $power -nc_prefix open_ $work/netlist.spice"
set channel [open $work/script.ys w]
puts $channel [join $script \n]
close $channel
puts "seq_netlist: yosys $work/script.ys"
if {[catch {exec yosys -q -l $work/yosys.log -s $work/script.ys 2>@1} message]} {
    fail "yosys stopped: [lindex [split [string trim $message] \n] 0] (see $work/yosys.log)"
}

# Check every cell line against the library
# An empty port connection in the netlist comes out of write_spice as the
# ground rail, so no output may sit on a rail and no input may be open. A
# supply or bulk pin connected in the netlist would leave its rail.
set channel [open $work/netlist.spice r]
set text [read $channel]
close $channel
set count 0
set nodes [dict create]
foreach line [split $text \n] {
    if {![regexp {^X} $line]} {
        continue
    }
    set words [lassign $line name]
    set cell [lindex $words end]
    set connections [lrange $words 0 end-1]
    set ports [dict get $cells $cell]
    if {[llength $ports] != [llength $connections]} {
        fail "$name ($cell) has [llength $connections] nodes for [llength $ports] ports"
    }
    foreach pin $ports node $connections {
        if {[dict exists $bulk $pin]} {
            set rail [expr {[dict get $bulk $pin] eq "1'b1" ? $power : $ground}]
            if {$node ne $rail} {
                fail "$pin of $name ($cell) is on $node, not $rail"
            }
            continue
        }
        set output [is_output $ports $pin]
        if {$output && $node in [list $power $ground]} {
            fail "output $pin of $name ($cell) is tied to $node"
        }
        if {!$output && [string match open_* $node]} {
            fail "input $pin of $name ($cell) is not connected"
        }
        if {[dict exists $nodes [string tolower $node]] && [dict get $nodes [string tolower $node]] ne $node} {
            fail "nodes $node and [dict get $nodes [string tolower $node]] differ only in case"
        }
        dict set nodes [string tolower $node] $node
    }
    incr count
}
if {$count == 0} {
    fail "no cells in the written netlist"
}
if {![regexp -line "^\\.SUBCKT $top " $text]} {
    fail "no subcircuit $top in the written netlist"
}

# Write the netlist under its title
set channel [open $o w]
puts $channel "* $top at gate level, written by flow/seq_netlist.tcl through Yosys write_spice"
puts -nonewline $channel $text
close $channel
puts "seq_netlist: $o: $count cells"
