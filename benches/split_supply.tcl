# ldo_core with a supply pin for each leaf cell
#
# Usage: tclsh benches/split_supply.tcl -core FILE -subckt NAME -o FILE
#   -split {NET CELL ...} ...
#
# Copies the subcircuit NAME from FILE as NAME_split. For each -split, the net
# NET of the one instance of each CELL becomes its own port, NET_CELL, added
# after the original ports in the order given, so that a bench can feed or
# sense each cell on its own. Anything not understood stops the run and
# writes nothing.

namespace eval split {}

proc split::read_options {arguments} {
    if {[llength $arguments] % 2} {
        error "option without a value"
    }
    set options [dict create split {}]
    foreach {key value} $arguments {
        switch -- $key {
            -core - -subckt - -o {
                dict set options [string range $key 1 end] $value
            }
            -split {
                if {[llength $value] < 2} {
                    error "-split wants {NET CELL ...}, got '$value'"
                }
                dict lappend options split $value
            }
            default {
                error "unknown option '$key'"
            }
        }
    }
    foreach key {core subckt o} {
        if {![dict exists $options $key]} {
            error "missing option -$key"
        }
    }
    if {![llength [dict get $options split]]} {
        error "no -split given"
    }
    return $options
}

# the subcircuit's header ports and body lines, continuation lines joined
proc split::read_subckt {path name} {
    if {![file readable $path]} {
        error "can't read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text

    set ports ""
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> found rest]
                    && [string equal -nocase $found $name]} {
                set ports [regexp -all -inline {\S+} $rest]
                foreach port $ports {
                    if {[string first = $port] >= 0} {
                        error "$path: parameters on the .subckt line of $name are not handled"
                    }
                }
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            return [list $ports $body]
        }
        if {[regexp -nocase {^\s*\.subckt\M} $line]} {
            error "$path: a .subckt inside $name is not handled"
        }
        lappend body $line
    }
    if {$inside} {
        error "$path: $name has no .ends"
    }
    error "$path: no .subckt $name"
}

# instance lines: {index name nodes cell}, cell being the last word before any parameter
proc split::instances {body} {
    set found {}
    set index 0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] && [string match -nocase x* [lindex $words 0]]} {
            set plain {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend plain $word
            }
            if {[llength $plain] < 2} {
                error "instance line '$line' has no nodes"
            }
            lappend found [list $index [lindex $words 0] [lrange $plain 0 end-1] [lindex $plain end]]
        }
        incr index
    }
    return $found
}

proc split::write {options} {
    set output [dict get $options o]
    file delete $output
    set name [dict get $options subckt]
    lassign [read_subckt [dict get $options core] $name] ports body
    set instances [instances $body]

    set added {}
    foreach entry [dict get $options split] {
        set net [lindex $entry 0]
        if {[lsearch -exact -nocase $ports $net] < 0} {
            error "$net is not a port of $name"
        }
        foreach cell [lrange $entry 1 end] {
            set matches [lsearch -all -index 3 -exact -nocase $instances $cell]
            if {[llength $matches] != 1} {
                error "$name has [llength $matches] instances of $cell, not one"
            }
            set port [string toupper ${net}_$cell]
            if {[lsearch -exact -nocase [concat $ports $added] $port] >= 0} {
                error "port $port is given twice or clashes with a port of $name"
            }
            set position [lindex $matches 0]
            lassign [lindex $instances $position] index instance nodes
            set pins [lsearch -all -exact -nocase $nodes $net]
            if {![llength $pins]} {
                error "$instance ($cell) has no node $net"
            }
            foreach pin $pins {
                lset nodes $pin $port
            }
            lset instances $position 2 $nodes

            # rewrite the instance line with the new node
            set words [regexp -all -inline {\S+} [lindex $body $index]]
            set count [llength $nodes]
            lset body $index [join [concat [list $instance] $nodes [lrange $words [expr {$count + 1}] end]] " "]
            lappend added $port
        }
    }

    set lines [list "* $name with split supplies, written by benches/split_supply.tcl from [dict get $options core]"]
    lappend lines ".subckt ${name}_split [join [concat $ports $added] " "]"
    lappend lines {*}$body
    lappend lines ".ends ${name}_split"
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts $handle [join $lines \n]
    close $handle
    puts "split_supply: $output: [llength $added] ports added ([join $added " "])"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {split::write [split::read_options $argv]} message]} {
        # remove an earlier output, so that no bench reads it
        set position [lsearch -exact $argv -o]
        if {$position >= 0 && $position + 1 < [llength $argv]} {
            file delete [lindex $argv [expr {$position + 1}]]
        }
        puts stderr "split_supply: error: $message"
        exit 1
    }
}
