# Waveform plots from the benches

namespace eval plot {}

# panel label from a wrdata column: v(xlarge.vg) gives VG, v(vout_large) gives VOUT
proc plot::label {column} {
    if {![regexp {^v\((.+)\)$} $column -> net]} {
        set net $column
    }
    set net [lindex [split $net .] end]
    set net [lindex [split $net _] 0]
    string toupper $net
}

# column names of a wrdata file written with wr_singlescale and wr_vecnames
proc plot::read_header {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set names [regexp -all -inline {\S+} [gets $handle]]
    set first [regexp -all -inline {\S+} [gets $handle]]
    close $handle
    if {[lindex $names 0] ne "time"} {
        error "$path: the first line names no time column"
    }
    if {[llength $names] < 2} {
        error "$path: the first line names no signal"
    }
    if {[llength $first] != [llength $names]} {
        error "$path: [llength $names] names but [llength $first] numbers on the first row"
    }
    foreach field $first {
        if {![string is double -strict $field]} {
            error "$path: '$field' on the first row is not a number"
        }
    }
    lrange $names 1 end
}

# gnuplot script: one panel a signal, stacked over a common time axis in us
proc plot::script {data png title names window} {
    set count [llength $names]
    set height [expr {180*$count + 60}]
    set lines {}
    lappend lines "set terminal pngcairo size 900,$height font 'sans,9'"
    lappend lines "set output '$png'"
    lappend lines "set multiplot layout $count,1 title '$title' noenhanced"
    lappend lines "set grid"
    if {$window ne ""} {
        lappend lines "set xrange \[[join $window :]\]"
    }
    lappend lines "set lmargin 12"
    lappend lines "set format x ''"
    set column 2
    foreach name $names {
        if {$column == $count + 1} {
            lappend lines "set format x '%g'"
            lappend lines "set xlabel 'time (us)'"
        }
        lappend lines "set ylabel '[label $name] (V)'"
        lappend lines "plot '$data' using (\$1*1e6):$column with lines linewidth 1.2 notitle"
        incr column
    }
    lappend lines "unset multiplot"
    join $lines "\n"
}

# time window in us, as FROM:TO
proc plot::window {text} {
    if {![regexp {^([0-9.eE+-]+):([0-9.eE+-]+)$} $text -> from to]
            || ![string is double -strict $from] || ![string is double -strict $to] || $to <= $from} {
        error "window '$text' is not FROM:TO in us with FROM below TO"
    }
    list $from $to
}

# plot every waveform file of every run below a bench's folder, over the whole
# run and over each window
proc plot::main {runs out args} {
    set windows [list {}]
    foreach text $args {
        lappend windows [window $text]
    }
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is missing (apt-get install gnuplot-nox)"
    }
    set folders [lsort [glob -nocomplain -type d -directory $runs *]]
    if {![llength $folders]} {
        error "no run folder under $runs"
    }
    file mkdir $out
    set bench [file tail $runs]
    set made 0
    foreach folder $folders {
        set files [lsort [glob -nocomplain -directory $folder *.data]]
        if {![llength $files]} {
            error "no waveform file in $folder; was the bench run with plot=1?"
        }
        regsub -all {_?plot_[0-9.]+} [file tail $folder] "" run
        foreach data $files {
            set names [read_header $data]
            set copy [file rootname [file tail $data]]
            foreach window $windows {
                set stem [file join $out "${run}_$copy"]
                set title "$bench: $run, $copy"
                if {$window ne ""} {
                    append stem _[join $window -]us
                    append title ", [join $window -] us"
                }
                set handle [open $stem.gp w]
                puts $handle [script [file normalize $data] [file normalize $stem.png] $title $names $window]
                close $handle
                file delete $stem.png
                puts "plot: $stem.png"
                set said [exec gnuplot $stem.gp 2>@1]
                if {$said ne ""} {
                    puts $said
                }
                if {![file exists $stem.png] || [file size $stem.png] == 0} {
                    error "gnuplot wrote no $stem.png"
                }
                incr made
            }
        }
    }
    puts "plot: $made plots in $out"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh benches/plot.tcl RUNS OUT ?FROM:TO ...?"
        exit 2
    }
    if {[catch {plot::main {*}$argv} message]} {
        puts stderr "plot: $message"
        exit 1
    }
}
