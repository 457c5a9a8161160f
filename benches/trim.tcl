# Trim bench: the reference's code picked on VOUT
source [file join [file dirname [file normalize [info script]]] trim_search.tcl]

set root [pwd]
set started [clock milliseconds]

# check the inputs
proc refuse {message} {
    puts "trim: $message"
    exit 1
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        refuse "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set vin $env(SIGNOFF_VDD)
if {![fit::finite $vin] || $vin <= 0} {
    refuse "SIGNOFF_VDD is '$vin', not a supply"
}
set core [file join $root spice ldo_core.spice]
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $core] {
    if {![file readable $path]} {
        refuse "no file $path"
    }
}
if {![file isdirectory $folder]} {
    refuse "no folder $folder"
}
set handle [open $env(SIGNOFF_NETLIST)]
set netlist [read $handle]
close $handle
foreach cell {ldo_ref ldo_bias ldo_erramp ldo_afb ldo_sre ldo_pass} {
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $netlist]} {
        refuse "the netlist has no $cell"
    }
}

# write the deck: the core closed at 1 mA on the reference
set deck [file join $folder trim.sp]
set handle [open $deck w]
puts $handle "trim bench: ldo_core at 1 mA on ldo_ref
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
.include \"$core\"

Vin vin 0 {vdd}
Vtrim5 trim5 0 {vdd}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Xref vin 0 vin trim5 trim4 trim3 trim2 trim1 trim0 vbg ldo_ref
Xdut vin 0 vout vbg vin vin vin fb fb sns sns ldo_core
Rload vout 0 1.4k
Cload vout 0 100p
.end"
close $handle

# one operating point at a code and a temperature
proc measure {session code temperature} {
    global vin
    set commands [list "option temp=$temperature"]
    foreach bit {5 4 3 2 1 0} level [trim::levels $code $vin] {
        lappend commands "alter vtrim$bit dc=$level"
    }
    # drop the last point's vectors, so that a failed op leaves nothing to read
    lappend commands "destroy all" op "print v(vout) v(vbg)"
    set output [trim::ask $session $commands]
    set line [trim::failure $output]
    if {$line ne ""} {
        error "code $code at $temperature C: $line"
    }
    set values [trim::printed $output {v(vout) v(vbg)}]
    set vout [dict get $values v(vout)]
    set vbg [dict get $values v(vbg)]
    puts "trim: code $code at $temperature C: VOUT [format %.5f $vout] V, VBG [format %.5f $vbg] V"
    dict create vout $vout vbg $vbg
}

# search, then print the figures
set status [catch {
    puts "trim: loading $deck"
    set session [trim::session_open $deck [file join $folder trim.log]]
    set line [trim::failure [trim::ask $session {{set num_threads=1} {save v(vout) v(vbg)}}]]
    if {$line ne ""} {
        error $line
    }
    set result [trim::run [list measure $session]]
    trim::session_close $session
} message]
if {$status} {
    puts "trim: ngspice's session is in [file join $folder trim.log]"
    puts "trim: $message"
    exit 1
}
puts "code = [dict get $result code]"
foreach {name value} [dict get $result figures] {
    puts "$name = [format %.4g $value]"
}
puts "points = [dict get $result points]"
puts "run_s = [format %.1f [expr {([clock milliseconds] - $started)/1000.0}]]"
