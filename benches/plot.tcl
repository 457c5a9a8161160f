# Waveform plots from the benches

namespace eval plot {}

# panel label from a wrdata column: v(xlarge.vg) gives VG, v(vout_large) gives VOUT
# Only a top-level net loses its suffix, which names the bench's copy; a net
# inside an instance keeps it (v(xdut.bias_en) gives BIAS_EN).
proc plot::label {column} {
    if {![regexp {^v\((.+)\)$} $column -> net]} {
        set net $column
    }
    if {[string first . $net] < 0} {
        set net [lindex [split $net _] 0]
    }
    string toupper [lindex [split $net .] end]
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

# panels from a text such as VOUT/VG,N1,X: one list of columns (from 2) a panel
proc plot::panels {names text} {
    set labels {}
    foreach name $names {
        lappend labels [label $name]
    }
    set panels {}
    foreach group [split $text /] {
        if {[string trim $group] eq ""} {
            error "panel list '$text' has an empty panel"
        }
        set columns {}
        foreach wanted [split $group ,] {
            set wanted [string toupper [string trim $wanted]]
            set index [lsearch -exact $labels $wanted]
            if {$index < 0} {
                error "no signal '$wanted' among [join $labels {, }]"
            }
            lappend columns [expr {$index + 2}]
        }
        lappend panels $columns
    }
    return $panels
}

# gnuplot script: panels stacked, one column of them for each time window
proc plot::figure_script {data png title names panels windows} {
    if {![llength $windows]} {
        set windows [list {}]
    }
    set rows [llength $panels]
    set width [expr {[llength $windows] > 1 ? 480*[llength $windows] : 800}]
    set height [expr {150*$rows + 70}]
    set lines {}
    lappend lines "set terminal pngcairo size $width,$height font 'sans,9'"
    lappend lines "set output '$png'"
    lappend lines "set multiplot layout $rows,[llength $windows] columnsfirst title '$title' noenhanced"
    lappend lines "set grid"
    lappend lines "set lmargin 10"
    lappend lines "set key right bottom opaque noenhanced"
    foreach window $windows {
        if {$window eq ""} {
            lappend lines "set autoscale x"
        } else {
            lappend lines "set xrange \[[join $window :]\]"
        }
        set row 0
        foreach panel $panels {
            incr row
            if {$row == 1 && $window ne ""} {
                lappend lines "set title '[join $window { to }] us'"
            } else {
                lappend lines "unset title"
            }
            if {$row == $rows} {
                lappend lines "set format x '%g'" "set xlabel 'time (us)'"
            } else {
                lappend lines "set format x ''" "unset xlabel"
            }
            set curves {}
            foreach column $panel {
                set name [label [lindex $names [expr {$column - 2}]]]
                if {[llength $panel] == 1} {
                    lappend lines "set ylabel '$name (V)'"
                    set key notitle
                } else {
                    lappend lines "set ylabel 'V'"
                    set key "title '$name'"
                }
                lappend curves "'$data' using (\$1*1e6):$column with lines linewidth 1.2 $key"
            }
            lappend lines "plot [join $curves {, }]"
        }
    }
    lappend lines "unset multiplot"
    join $lines "\n"
}

# gnuplot script: loop gain and phase against frequency, one curve a run
proc plot::bode_script {png title curves} {
    set lines {}
    lappend lines "set terminal pngcairo size 800,560 font 'sans,9'"
    lappend lines "set output '$png'"
    lappend lines "set multiplot layout 2,1 title '$title' noenhanced"
    lappend lines "set grid"
    lappend lines "set lmargin 10"
    lappend lines "set logscale x"
    foreach {column axis} {2 {gain (dB)} 3 {phase (deg)}} {
        if {$column == 2} {
            lappend lines "set format x ''" "unset xlabel" "set key top right noenhanced"
        } else {
            lappend lines "set format x '%.0s%c'" "set xlabel 'frequency (Hz)'" "set ytics 90" \
                "set key left bottom noenhanced"
        }
        lappend lines "set ylabel '$axis'"
        set plots {}
        foreach curve $curves {
            lassign $curve data name
            lappend plots "'$data' using 1:$column with lines linewidth 1.2 title '$name'"
        }
        lappend lines "plot [join $plots {, }]"
    }
    lappend lines "unset multiplot"
    join $lines "\n"
}

# gnuplot script: one figure against a swept quantity, a point a run
proc plot::points_script {data png title xlabel ylabel} {
    set lines {}
    lappend lines "set terminal pngcairo size 640,400 font 'sans,9'"
    lappend lines "set output '$png'"
    lappend lines "set title '$title' noenhanced"
    lappend lines "set grid"
    lappend lines "set offsets graph 0.05, graph 0.05, graph 0.1, graph 0.1"
    lappend lines "set xlabel '$xlabel'"
    lappend lines "set ylabel '$ylabel'"
    lappend lines "plot '$data' using 1:2 with linespoints linewidth 1.2 pointtype 7 notitle"
    join $lines "\n"
}

# curve label from a run folder's name: ff_hot_cload_100p_iload_10m_vdd_1.95
# gives "cload 100p, iload 10m, vdd 1.95"
proc plot::run_label {folder} {
    set pairs {}
    foreach {-> name value} [regexp -all -inline {([a-z]+)_([-0-9.][^_]*)} [file tail $folder]] {
        if {$name ne "plot"} {
            lappend pairs "$name $value"
        }
    }
    if {![llength $pairs]} {
        return [file tail $folder]
    }
    join $pairs ", "
}

# run gnuplot on a script and check that it wrote the PNG
proc plot::render {script png} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is missing (apt-get install gnuplot-nox)"
    }
    file mkdir [file dirname $png]
    file delete $png
    set said [exec gnuplot << $script 2>@1]
    if {$said ne ""} {
        puts $said
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    puts "plot: $png, [file size $png] bytes"
}

# the one file of that name among a bench's run folders
proc plot::only_run {runs file} {
    set found [glob -nocomplain -type f -directory $runs [file join * $file]]
    if {[llength $found] != 1} {
        error "[llength $found] run folders under $runs hold $file; expected one"
    }
    lindex $found 0
}

# one figure of one waveform file, with panels and time windows
proc plot::figure {runs file png spec args} {
    set windows {}
    foreach text $args {
        lappend windows [window $text]
    }
    set data [only_run $runs $file]
    set panels [panels [read_header $data] $spec]
    set run [file tail [file dirname $data]]
    regsub -all {_?plot_[0-9.]+} $run "" run
    set title "[file tail $runs]: $run, [file rootname $file]"
    render [figure_script [file normalize $data] [file normalize $png] $title [read_header $data] $panels $windows] $png
}

# loop gain and phase of every run folder that holds a curve file
proc plot::bode {runs file png} {
    set found [lsort [glob -nocomplain -type f -directory $runs [file join * $file]]]
    if {![llength $found]} {
        error "no run folder under $runs holds $file"
    }
    set curves {}
    set corners {}
    foreach data $found {
        set folder [file dirname $data]
        lappend curves [list [file normalize $data] [run_label $folder]]
        lappend corners [lindex [split [file tail $folder] _] 0]
    }
    set title "[file tail $runs]: [join [lsort -unique $corners] {, }]"
    render [bode_script [file normalize $png] $title $curves] $png
}

# one figure against a swept quantity, from a file of x and value columns
proc plot::points {data png title xlabel ylabel} {
    if {![file readable $data]} {
        error "$data is missing"
    }
    render [points_script [file normalize $data] [file normalize $png] $title $xlabel $ylabel] $png
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set usage "usage: tclsh benches/plot.tcl RUNS OUT ?FROM:TO ...?
       tclsh benches/plot.tcl -figure RUNS FILE PNG PANELS ?FROM:TO ...?
       tclsh benches/plot.tcl -bode RUNS FILE PNG
       tclsh benches/plot.tcl -points DATA PNG TITLE XLABEL YLABEL"
    switch -- [lindex $argv 0] {
        -figure {set command plot::figure; set least 5; set most 99}
        -bode {set command plot::bode; set least 4; set most 4}
        -points {set command plot::points; set least 6; set most 6}
        default {set command plot::main; set least 2; set most 99}
    }
    if {$command ne "plot::main"} {
        set argv [lrange $argv 1 end]
        incr least -1
        incr most -1
    }
    if {[llength $argv] < $least || [llength $argv] > $most} {
        puts stderr $usage
        exit 2
    }
    if {[catch {$command {*}$argv} message]} {
        puts stderr "plot: $message"
        exit 1
    }
}
