# Compensation capacitors: find them in the cells, weigh them alone
source [file join [file dirname [file normalize [info script]]] trim_search.tcl]

namespace eval comp {
    variable device sky130_fd_pr__cap_mim_m3_1
    # name, cell, the two nets it joins
    variable parts {
        cm ldo_afb {N1 X}
        cf ldo_pass {VG VOUT}
        c1 ldo_pass {FB VOUT}
        ca ldo_sre {A VOUT}
    }
    variable frequency 1e3
}

# the body of one subcircuit, continuation lines joined
proc comp::subckt {netlist cell} {
    set lines {}
    foreach line [split $netlist "\n"] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set body {}
    set inside 0
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            if {$found} {
                error "$cell is defined twice"
            }
            set inside 1
            set found 1
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {!$found} {
        error "the netlist has no $cell"
    }
    if {$inside} {
        error "$cell has no .ends"
    }
    return $body
}

# a length in um, as the kit's MIM subcircuit takes it: a plain number
proc comp::length {text} {
    if {[string is double -strict $text] && $text > 0} {
        return [expr {double($text)}]
    }
    error "length '$text' is not a positive number of um"
}

# w and l of the one MIM capacitor between two nets of a cell
proc comp::find {body nets} {
    variable device
    set wanted [lsort [string tolower $nets]]
    set matches {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set at [lsearch -exact -nocase $words $device]
        if {$at < 0} {
            continue
        }
        if {$at != 3} {
            error "MIM capacitor with [expr {$at - 1}] nets: $line"
        }
        if {[lsort [string tolower [lrange $words 1 2]]] ne $wanted} {
            continue
        }
        set values [dict create]
        foreach word [lrange $words 4 end] {
            if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            }
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                error "MIM capacitor without $key: $line"
            }
        }
        foreach key {m mult mf} {
            if {[dict exists $values $key] && [dict get $values $key] != 1} {
                error "MIM capacitor with $key=[dict get $values $key]: $line"
            }
        }
        lappend matches [list [length [dict get $values w]] [length [dict get $values l]]]
    }
    if {[llength $matches] != 1} {
        error "[llength $matches] MIM capacitors between [join $nets { and }], not one"
    }
    lindex $matches 0
}

# every part's w and l, as a dict name -> {w l}
proc comp::sizes {netlist} {
    variable parts
    set sizes [dict create]
    foreach {name cell nets} $parts {
        if {[catch {find [subckt $netlist $cell] $nets} size]} {
            error "$name in $cell: $size"
        }
        dict set sizes $name $size
    }
    return $sizes
}

# a deck that drives each capacitor alone from 1 V AC
proc comp::deck {header sizes} {
    variable device
    variable frequency
    set text "compensation capacitors alone\n.include \"$header\"\n"
    dict for {name size} $sizes {
        lassign $size w l
        append text "V$name p$name 0 dc 0 ac 1\n"
        append text "X$name p$name 0 $device w=$w l=$l\n"
    }
    append text ".control\nset num_threads=1\nac lin 1 $frequency $frequency\n"
    dict for {name size} $sizes {
        append text "let re_$name = real(i(v$name))\nlet im_$name = imag(i(v$name))\n"
        append text "echo \"current $name \$&re_$name \$&im_$name\"\n"
    }
    append text ".endc\n.end\n"
}

# capacitance in F from the current into a source of 1 V at a frequency
proc comp::capacitance {re im frequency} {
    foreach value [list $re $im $frequency] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$frequency <= 0} {
        error "frequency $frequency is not positive"
    }
    # the source sees -j w C; anything else is not a capacitor
    set c [expr {-$im/(2*acos(-1)*$frequency)}]
    if {$c <= 0} {
        error "current $re, $im at $frequency Hz is not a capacitor's"
    }
    if {abs($re) > 1e-3*abs($im)} {
        error "current $re, $im at $frequency Hz has a real part"
    }
    return $c
}

# each part's capacitance from ngspice's output, as a dict name -> F
proc comp::read_output {output names} {
    variable frequency
    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^current (\S+) (\S+) (\S+)\s*$} $line -> name re im]} {
            if {[dict exists $values $name]} {
                error "$name reported twice"
            }
            dict set values $name [capacitance $re $im $frequency]
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no current for $name"
        }
    }
    if {[dict size $values] != [llength $names]} {
        error "currents for [dict keys $values], expected $names"
    }
    return $values
}

# simulate a deck in a folder and return each part's capacitance
proc comp::simulate {folder header sizes} {
    set path [file join $folder comp_total.sp]
    set handle [open $path w]
    puts -nonewline $handle [deck $header $sizes]
    close $handle
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on $path: [string range $output end-400 end]"
    }
    set line [trim::failure $output]
    if {$line ne ""} {
        error "ngspice: $line"
    }
    read_output $output [dict keys $sizes]
}
