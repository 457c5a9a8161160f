# Loop cases shared by the margin and Bode tests

# loop models: gain over real poles (Hz), optionally negated
proc model {gain poles f} {
    set t [list $gain 0.0]
    foreach pole $poles {
        set t [margin::div $t [list 1.0 [expr {$f/$pole}]]]
    }
    return $t
}

# a break file as the loop bench writes it, for a loop A driven through Ro
# into Rin (ratio = Ro/Rin): Tv = A + ratio, Ti = (1 + A)/ratio
proc write_break {path gain poles ratio {sign 1}} {
    set handle [open $path w]
    for {set k 0} {$k <= 200} {incr k} {
        set f [expr {10**($k/20.0)}]
        lassign [model [expr {$sign*$gain}] $poles $f] ar ai
        set tv [list [expr {$ar + $ratio}] $ai]
        set ti [list [expr {(1.0 + $ar)/$ratio}] [expr {$ai/$ratio}]]
        set iy [margin::div $ti [margin::add {1.0 0.0} $ti]]
        puts $handle [format "%.10e 1 0 %.10e %.10e %.10e %.10e %.10e %.10e" $f $f [expr {-[lindex $tv 0]}] [expr {-[lindex $tv 1]}] $f [lindex $iy 0] [lindex $iy 1]]
    }
    close $handle
}
