# ldo_afb layout

set cell ldo_afb
set out build/layout

# Sizes and nets
# A row lists instance, generator, parameters and the nets of each finger as
# left strip, right strip, gate. Fingers with doverlap 0 sit on their own
# diffusion, so each is one schematic device.
set nmos_row {
    XIN  sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15}  {ENB VSS EN}
    XSC  sky130_fd_pr__nfet_01v8 {w 2 l 0.15}    {PC IB EN}
    XZR  sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15} {NS VSS ENB}
    XRN  sky130_fd_pr__nfet_01v8 {w 2 l 2}       {NS VSS NS}
    XSK  sky130_fd_pr__nfet_01v8 {w 12 l 2 nf 3 doverlap 0} {
        VOUT VSS NS   VSS VOUT NS   VOUT VSS NS
    }
    XSK4 sky130_fd_pr__nfet_01v8 {w 3 l 2}       {VSS VOUT NS}
}
# XLD then XLM between dummies, drains outward
set load_row {
    XLL  sky130_fd_pr__nfet_01v8 {w 2 l 1 nf 4 doverlap 0} {
        VSS VSS VSS   XS VSS XS   VSS X XS   VSS VSS VSS
    }
}
# Mirror outputs in one row, the tail units on both sides of XMDC
set pmos_row {
    XIP  sky130_fd_pr__pfet_01v8 {w 1 l 0.15}    {ENB VIN EN}
    XCC  sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15} {PC VIN EN}
    XMR  sky130_fd_pr__pfet_01v8 {w 4 l 1 nf 13 doverlap 0} {
        VIN VIN VIN   VIN VIN VIN   VIN SC PC   VIN SC PC   VIN SC PC
        VIN SC PC     VIN PC PC   SC VIN PC   SC VIN PC   SC VIN PC
        SC VIN PC     NS VIN PC   VIN VIN VIN
    }
}
# XPS then XPR between dummies, in a well of their own on SC
# Metal1 covers only the lower tenth of each strip, where the stubs land:
# full-length strips put 4 fF more between X and SC.
set pair_row {
    XPP  sky130_fd_pr__pfet_01v8 {w 28 l 0.35 nf 4 doverlap 0 viasrc +10 viadrn +10} {
        SC SC SC   XS SC SNSI   SC X VREF   SC SC SC
    }
}
# XG4's gate is taken from its lower contact, straight up to Cm
set feed_row {
    XG4  sky130_fd_pr__pfet_01v8 {w 44 l 0.35} {VIN VOUT N1}
}
# XRV in segments joined in series, XS at its left end and X at its right
set resistor {l 420 segments 12}
set cm {w 7.5 l 7.5}

# Channels, bottom up; each track is net, width
# Stubs from below land under XS, stubs from above over it, so a net reached
# from both sides has a track of each (.n, .p) joined at its riser. X runs at
# the top of the middle channel to keep its three stubs from above short.
set channels {
    low {VSS 0.5 VOUT 1.0 IB 0.4 PC 0.4 ENB 0.4 NS 0.4}
    mid {EN 0.4 VSS.n 0.4 ENB.n 0.4 NS.n 0.4 XS 0.4
         VSS.p 0.4 ENB.p 0.4 NS.p 0.4 PC 0.4 SC 0.4 VIN 0.5 X 0.4}
    top {EN 0.4 PC 0.4 VIN 0.5 SC 0.4 SNSI 0.4 VREF 0.4 VOUT 1.0}
}
set risers {EN ENB PC NS VSS VIN SC VOUT}
set ports {VIN VSS EN IB SNSI VREF N1 VOUT}

# Pitches and clearances (um)
set track_pitch 0.9
set ring_gap 1.0
set well_gap 2.5
set clearance 0.8
set row_clearance 1.2
set cap_clearance 1.6
set riser_pitch 0.8

source layout/primitives.tcl

# Place a row of MOS devices from x, ring bottoms on bottom
# Returns the pins (x y net kind, kind being sd, gate, low or ring), the
# row's right end and its top.
proc mos_row {row bottom x gap ring_net} {
    set pins {}
    set top $bottom
    set x1 $x
    foreach {inst type params nets} $row {
        set params [dict merge {viagb 100} $params]
        set gencell [generate $type $params]
        set w [dict get $params w]
        lassign [ring_box $gencell] rx1 ry1 rx2 ry2
        set cx [expr {$x - $rx1}]
        set y [expr {$bottom - $ry1}]
        place $inst $gencell $cx $y
        set x [expr {$cx + $rx2 + $gap}]
        set top [expr {max($top, $y + $ry2)}]

        # Pins on the strips and both gate contacts, each contact with a pad
        foreach finger [mos_fingers $type $params $cx $y $nets] {
            lassign $finger fx left_x right_x gate_y below finger_nets
            lassign $finger_nets left right gate
            set reach [expr {max(0, $w / 2.0 - 0.2)}]
            lappend pins [list $left_x $y $left sd $inst $reach]
            lappend pins [list $right_x $y $right sd $inst $reach]
            lappend pins [list $fx $gate_y $gate gate $inst]
            pad $fx $below
            pad $fx $gate_y
            lappend pins [list $fx $below $gate low $inst]
        }
        lappend pins [list [expr {$cx + $rx1}] [expr {$y + $ry1}] $ring_net ring $inst]
    }

    # Join the wells of a PMOS row into one
    if {[string match *pfet* $type]} {
        rect nwell [expr {$x1 - 0.3}] [expr {$bottom - 0.3}] \
            [expr {$x - $gap + 0.3}] [expr {$top + 0.3}]
    }
    return [list $pins [expr {$x - $gap}] $top]
}

# Place XRV from its ring's left edge x1 and bottom y1
# Returns the pins and the ring's right end and top.
proc divider {x1 y1 params} {
    lassign [resistor XRV $x1 $y1 $params] xs x ring right top
    set pins [list [list {*}$xs XS sd XRV 0] [list {*}$x X sd XRV 0] \
        [list {*}$ring VSS ring XRV]]
    return [list $pins $right $top]
}

# Lay out the tracks of each channel from y
# Wide tracks keep the metal3 spacing from their neighbours.
proc channel {name y} {
    global channels track track_pitch
    set last 0
    foreach {net width} [dict get $channels $name] {
        if {$last > 0} {
            set y [expr {$y + max($track_pitch, ($last + $width) / 2.0 + 0.3)}]
        }
        dict set track $name $net [dict create y $y width $width]
        set last $width
    }
    return [expr {$y + max(0.25, $last / 2.0)}]
}

# Stub a pin to its track: via1, metal2, via2
# side says where the stub comes from, for nets with a track on each side.
proc stub {channel x y net kind side} {
    global track landing stubs
    set name $net
    if {[dict exists $track $channel $net.$side]} {
        set name $net.$side
    }
    set target [dict get $track $channel $name y]
    # Gate vias lie flat, clear of the strip vias of narrow devices
    via 1 $x $y [expr {$kind eq "sd" ? "n" : "e"}]
    vwire m2 $x $y $target 0.28
    via 2 $x $target
    dict lappend landing "$channel $name" $x
    lappend stubs [list $channel $name $side $x]
}

# Route the pins of a row; rules gives the channel of each pin kind
proc route {pins rules side} {
    global up_nets track
    foreach pin $pins {
        lassign $pin x y net kind inst
        if {$kind eq "low" || $net eq "N1"} {
            continue
        }
        set channel [dict get $rules $kind]
        if {$kind eq "sd" && $net in $up_nets && [dict exists $rules up]} {
            set channel [dict get $rules up]
        }
        # Stub a strip from its end nearest the channel, so that the stub
        # does not run along the neighbouring strips
        if {$kind eq "sd"} {
            set reach [lindex $pin 5]
            set first [lindex [dict keys [dict get $track $channel]] 0]
            set channel_y [dict get $track $channel $first y]
            set y [expr {$channel_y > $y ? $y + $reach : $y - $reach}]
        }
        stub $channel $x $y $net $kind $side
    }
}

# Start the cell
puts "ldo_afb: drawing into $out"
file mkdir $out
load $cell -silent
box values 0 0 0 0
set track {}
set landing {}
set stubs {}
set up_nets {XS X}

# Place the NMOS row over the low channel
puts "ldo_afb: NMOS row"
set low_top [channel low 0.5]
set block_x [expr {0.5 + [llength $risers] * $riser_pitch + 0.6}]
lassign [mos_row $nmos_row [expr {$low_top + $row_clearance}] $block_x $ring_gap VSS] \
    nmos_pins nmos_right nmos_top
set mid_top [channel mid [expr {$nmos_top + $clearance}]]
route $nmos_pins {sd low gate mid ring low up mid} n

# Place the PMOS band: mirror row, XRV, pair, Cm and XG4
puts "ldo_afb: PMOS band"
set band [expr {$mid_top + $row_clearance}]
lassign [mos_row $pmos_row $band $block_x $ring_gap VIN] pmos_pins right pmos_top
lassign [divider [expr {$right + $well_gap}] $band $resistor] \
    res_pins right res_top
set pair_left [expr {$right + $well_gap}]
lassign [mos_row $pair_row $band $pair_left $ring_gap SC] pair_pins pair_right pair_top
set gencell [generate sky130_fd_pr__cap_mim_m3_1 $cm]
lassign [ring_box $gencell] fx1 fy1 fx2 fy2
set cm_bottom [expr {$mid_top + $cap_clearance}]
set cm_left [expr {$pair_right + $well_gap}]
place XCM $gencell [expr {$cm_left + $fx2}] [expr {$cm_bottom + $fy2}] 180
select cell XCM
lassign [lmap value [select bbox] {magic::i2u $value}] cm_x1 cm_y1 cm_x2 cm_y2
select clear
lassign [mos_row $feed_row $band [expr {$cm_x2 + $well_gap}] $ring_gap VIN] \
    feed_pins feed_right feed_top
set band_top [expr {max($pmos_top, $res_top, $pair_top, $feed_top, $cm_y2)}]
set top_top [channel top [expr {$band_top + $clearance}]]
route $pmos_pins {sd mid gate top ring mid} p
route $res_pins {sd mid ring mid} p
route $pair_pins {sd mid gate top ring mid} p
route $feed_pins {sd top gate top ring mid} p

# Place the mirror load with XLM's drain under Cm's riser
# Stubs onto X come from below across the whole mid channel, so XLM's drain
# must stay clear of the pair's strips.
set x_riser [expr {$cm_x1 + 0.9}]
lassign [lrange $load_row 2 3] params nets
set l [dict get $params l]
set nf [dict get $params nf]
set finger [expr {[lsearch $nets X] / 3}]
set offset [expr {($finger - ($nf - 1) / 2.0) * ($l + 0.86) + $l / 2.0 + 0.145}]
set load_width [expr {[lindex [ring_box [generate {*}[lrange $load_row 1 2]]] 2] * 2}]
set load_x [expr {$x_riser - $offset - $load_width / 2.0}]
if {$load_x < $nmos_right + $ring_gap} {
    error "the mirror load overlaps the NMOS row"
}
lassign [mos_row $load_row [expr {$low_top + $row_clearance}] $load_x $ring_gap VSS] \
    load_pins load_right load_top
if {$load_top > $nmos_top} {
    error "the mirror load is taller than the NMOS row"
}
route $load_pins {sd low gate mid ring low up mid} n
set edge [expr {max($nmos_right, $load_right, $feed_right) + 1.5}]

# Check that no stub from above meets one from below in the mid channel
foreach upper $stubs {
    lassign $upper channel name side x
    if {$channel ne "mid" || $side ne "p"} continue
    set upper_y [dict get $track mid $name y]
    foreach lower $stubs {
        lassign $lower channel2 name2 side2 x2
        if {$channel2 ne "mid" || $side2 ne "n" || $name2 eq $name} continue
        if {[dict get $track mid $name2 y] > $upper_y && abs($x - $x2) < 0.7} {
            error "stubs of $name and $name2 cross at x = $x"
        }
    }
}

# Take X from Cm's bottom plate down to its track
puts "ldo_afb: Cm"
set x_track [dict get $track mid X y]
via 2 $x_riser [expr {$cm_y1 + 0.5}]
vwire m2 $x_riser $x_track [expr {$cm_y1 + 0.5}] 0.28
via 2 $x_riser $x_track
dict lappend landing "mid X" $x_riser

# Take N1 from XG4's lower gate contact to Cm's top plate and the edge
foreach pin $feed_pins {
    lassign $pin x y net kind
    if {$kind eq "low"} {
        set n1_x $x
        set n1_y $y
    }
}
via 1 $n1_x $n1_y
via 2 $n1_x $n1_y
rect m3 [expr {$n1_x - 0.3}] [expr {$n1_y - 0.3}] [expr {$n1_x + 0.3}] [expr {$n1_y + 0.3}]
via 3 $n1_x $n1_y
hwire m4 $n1_y [expr {$cm_x2 - 1.2}] [expr {$edge - 0.2}] 0.4
rect m4 [expr {$cm_x2 - 1.2}] [expr {$n1_y - 0.2}] [expr {$cm_x2 - 0.395}] [expr {$cm_y1 + 1.2}]
set port_x [expr {$edge - 0.5}]
via 3 $port_x $n1_y
rect m3 [expr {$port_x - 0.3}] [expr {$n1_y - 0.3}] $edge [expr {$n1_y + 0.3}]

# Rise each net between its channels
puts "ldo_afb: risers and tracks"
set riser_x 0.9
foreach net $risers {
    set ys {}
    dict for {name nets} $track {
        dict for {track_name spec} $nets {
            if {[lindex [split $track_name .] 0] eq $net} {
                lappend ys [dict get $spec y]
                dict lappend landing "$name $track_name" $riser_x
            }
        }
    }
    vwire m2 $riser_x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
    foreach y $ys {
        via 2 $riser_x $y
    }
    set riser_x [expr {$riser_x + $riser_pitch}]
}

# Draw the tracks over their landings; ports run on to the edge
set port_y [dict create N1 $n1_y]
dict for {name nets} $track {
    dict for {track_name spec} $nets {
        if {![dict exists $landing "$name $track_name"]} {
            error "track $name $track_name has no landing"
        }
        set xs [dict get $landing "$name $track_name"]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$track_name in $ports && ![dict exists $port_y $track_name]} {
            set x2 $edge
            dict set port_y $track_name [dict get $spec y]
        }
        hwire m3 [dict get $spec y] $x1 $x2 [dict get $spec width]
        dict set track_start $track_name [list $x1 [dict get $spec y]]
    }
}

# Label the inner nets that benches probe
# Without a label, an extraction that skips LVS names X by its position.
foreach net {X XS} {
    lassign [dict get $track_start $net] x y
    label_net $net $x [expr {$x + 0.3}] $y
}

# Label the ports on metal3 at the right edge
label_ports $ports $port_y $edge

# Write the layout
write_cell $cell $out
quit -noprompt
