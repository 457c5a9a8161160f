# ldo_erramp layout

set cell ldo_erramp
set out build/layout

# Sizes and nets
# A row lists instance, generator, parameters and the nets of each finger as
# left strip, right strip, gate. Rows are drawn left to right. Where several
# schematic devices share one generator, each is one finger of the schematic's
# own w and l, on its own diffusion, with shorted dummies at the ends.
set nmos_row {
    XIN  sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15}  {ENB VSS EN}
    XSA  sky130_fd_pr__nfet_01v8 {w 2 l 0.15}    {PA IB_EA EN}
    XSB  sky130_fd_pr__nfet_01v8 {w 2 l 0.15}    {VCP IB_CS EN}
    XZB  sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15} {NB VSS ENB}
    XZC  sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15} {NC VSS ENB}
    XZ2  sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15} {D2 VSS ENB}
    XUS  sky130_fd_pr__nfet_01v8 {w 4 l 16}      {U VSS NB}
    XNC  sky130_fd_pr__nfet_01v8 {w 1 l 8}       {NC VSS NC}
    XM2D sky130_fd_pr__nfet_01v8 {w 2 l 1}       {D2 VSS D2}
    XM2O sky130_fd_pr__nfet_01v8 {w 1.5 l 1}     {VG VSS D2}
    XSINK sky130_fd_pr__nfet_01v8 {w 2 l 16 nf 5 doverlap 0} {
        VSS VSS VSS   DA VSS NB   NB VSS NB   DB VSS NB   VSS VSS VSS
    }
    XFOLD sky130_fd_pr__nfet_01v8 {w 10 l 1 nf 2 doverlap 0} {
        DA D1 NC   DB N1 NC
    }
}
# XMDA XRC XQD, then XLA XLB, then XPA XPB
set pmos_row {
    XIP  sky130_fd_pr__pfet_01v8 {w 1 l 0.15}    {ENB VIN EN}
    XCA  sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15} {PA VIN EN}
    XCQ  sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15} {Q1 VIN EN}
    XCD  sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15} {D1 VIN EN}
    XCU  sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15} {U VIN EN}
    XUD  sky130_fd_pr__pfet_01v8 {w 0.42 l 2}    {U VIN U}
    XUB  sky130_fd_pr__pfet_01v8 {w 2.1 l 2}     {VG VIN U}
    XTA  sky130_fd_pr__pfet_01v8 {w 2 l 1}       {SA VIN PA}
    XRN  sky130_fd_pr__pfet_01v8 {w 4 l 1}       {NB VIN PA}
    XUF  sky130_fd_pr__pfet_01v8 {w 15 l 1}      {VG VIN PA}
    XREF sky130_fd_pr__pfet_01v8 {w 10 l 1 nf 5 doverlap 0} {
        VIN VIN VIN   PA VIN PA   NC VIN PA   Q1 VIN Q1   VIN VIN VIN
    }
    XMIR sky130_fd_pr__pfet_01v8 {w 5 l 8 nf 4 doverlap 0} {
        VIN VIN VIN   EA VIN D1   EB VIN D1   VIN VIN VIN
    }
    XPAIR sky130_fd_pr__pfet_01v8 {w 16 l 1 nf 4 doverlap 0} {
        SA SA SA   DA SA INP   DB SA INN   SA SA SA
    }
    XQA  sky130_fd_pr__pfet_01v8 {w 10 l 1}      {EA D1 VCP}
    XQB  sky130_fd_pr__pfet_01v8 {w 10 l 1}      {EB N1 VCP}
    XS2  sky130_fd_pr__pfet_01v8 {w 2 l 0.35}    {D2 VIN N1}
    XS3  sky130_fd_pr__pfet_01v8 {w 2 l 0.35}    {U VIN N1}
    XCN  sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15} {VIN N1 EN}
}
set bodies {XPAIR SA XQA EA XQB EB}

# These take the gate from the lower contact and send the strips up, so that
# N1 stays in the middle channel
set flipped {XS2 XS3}
set rq {l 150 segments 4}

# NMOS strips on these nets rise to the middle channel where L allows
set nmos_up {N1 VG DA DB D1 NB NC D2 U}

# Channels, bottom up; each track is net, width
# Stubs from the NMOS row reach the middle channel's lower tracks and those
# from the PMOS row its upper ones.
set channels {
    low {VSS 0.5 IB_EA 0.4 IB_CS 0.4 ENB 0.4 PA 0.4 VCP 0.4 Q1 0.4 NB 0.4 NC 0.4 D2 0.4}
    mid {VSS 0.4 EN 0.4 ENB 0.4 NB 0.4 NC 0.4 D2 0.4 U 0.4 DA 0.4 DB 0.4 D1 0.4
         PA 0.4 Q1 0.4 VG 0.5 VIN 0.5 SA 0.4 EA 0.4 EB 0.4 N1 0.4}
    top {D2 0.4 VCP 0.4 SA 0.4 INN 0.4 INP 0.4 D1 0.4 VIN 0.4 U 0.4 Q1 0.4 PA 0.4 EN 0.4}
}

# Risers: net, place (left of the rows or in the gap after a device), channels
set risers {
    PA   left  {low mid top}
    VCP  left  {low top}
    Q1   left  {low mid top}
    EN   left  {mid top}
    VIN  left  {mid top}
    ENB  XIN   {low mid}
    NB   XZB   {low mid}
    NC   XZC   {low mid}
    D2   XZ2   {low mid}
    VSS  XSINK {low mid}
    U    XUB   {mid top}
    D1   XMIR  {mid top}
    SA   XPAIR {mid top}
    D2   XS2   {mid top}
}

# Ports in the schematic's order, each on a channel's track
set ports {
    VIN mid  VSS low  EN top  IB_EA low  IB_CS low  INP top  INN top  N1 mid  VG mid
}

# Pitches and clearances (um)
set track_pitch 0.9
set ring_gap 1.0
set well_gap 2.4
set clearance 0.8
set row_clearance 1.2
set riser_pitch 0.8
set stub_spacing 0.43

source layout/primitives.tcl

# Place a row of MOS devices from x, or ending at right if given, ring
# bottoms at or above bottom, each ring against the row's top (side 1) or
# bottom (side -1)
# Returns the pins (x y net kind l), the ring centre lines of each device
# (left right body), the row's right end, and the centre height and half
# height of its rings.
proc mos_row {row bottom x ring_net side {right ""}} {
    global bodies flipped ring_gap well_gap
    set half 0
    set width [expr {-$ring_gap}]
    set last_body ""
    foreach {inst type params nets} $row {
        set params [dict merge {viagb 100} $params]
        dict set cells $inst [generate $type $params]
        lassign [ring_box [dict get $cells $inst]] rx1 ry1 rx2 ry2
        set half [expr {max($half, $ry2)}]
        set body [expr {[dict exists $bodies $inst] ? [dict get $bodies $inst] : $ring_net}]
        if {$last_body ne "" && $body ne $last_body} {
            set width [expr {$width - $ring_gap + $well_gap}]
        }
        set last_body $body
        set width [expr {$width + $rx2 - $rx1 + $ring_gap}]
    }
    set row_y [expr {$bottom + $half}]
    if {$right ne ""} {
        set x [expr {$right - $width}]
    }

    set pins {}
    set rings {}
    set last_body ""
    foreach {inst type params nets} $row {
        set gencell [dict get $cells $inst]
        set body [expr {[dict exists $bodies $inst] ? [dict get $bodies $inst] : $ring_net}]
        if {$last_body ne "" && $body ne $last_body} {
            set x [expr {$x - $ring_gap + $well_gap}]
        }
        set last_body $body
        set l [dict get $params l]
        lassign [ring_box $gencell] rx1 ry1 rx2 ry2
        set y [expr {$row_y + $side * ($half - $ry2)}]
        set cx [expr {$x - $rx1}]
        place $inst $gencell $cx $y
        dict set rings $inst [list [expr {$cx + $rx1}] [expr {$cx + $rx2}] $body]
        set x [expr {$cx + $rx2 + $ring_gap}]

        # Pins on the strips and the upper gate contact, or the lower one
        # where flipped; the unused gate contact gets a pad
        foreach finger [mos_fingers $type $params $cx $y $nets] {
            lassign $finger fx left_x right_x top below finger_nets
            lassign $finger_nets left right gate
            if {$inst in $flipped} {
                lappend pins [list $left_x $y $left up $l]
                lappend pins [list $right_x $y $right up $l]
                lappend pins [list $fx $below $gate down $l]
                pad $fx $top
                continue
            }
            lappend pins [list $left_x $y $left sd $l]
            lappend pins [list $right_x $y $right sd $l]
            lappend pins [list $fx $top $gate gate $l]
            pad $fx $below
        }
        lappend pins [list [expr {$cx + $rx1}] [expr {$y + $ry1}] $body ring 0]
    }
    return [list $pins $rings [expr {$x - $ring_gap}] $row_y $half]
}

# Lay out the tracks of each channel from y
proc channel {name y} {
    global channels track track_pitch
    foreach {net width} [dict get $channels $name] {
        dict set track $name $net [dict create y $y width $width]
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch + 0.25}]
}

# Stub a pin to its track: via1, metal2, via2
proc stub {channel x y net kind} {
    global track landing verticals
    if {![dict exists $track $channel $net]} {
        error "channel $channel has no track for $net at x $x"
    }
    set target [dict get $track $channel $net y]

    # A strip's via sits 0.03 um low when it leads down, between the gate
    # contacts of a 0.42 um wide device.
    if {$kind eq "sd" && $target < $y} {
        set y [expr {$y - 0.03}]
    }
    via 1 $x $y [expr {$kind eq "sd" ? "n" : ""}]
    vwire m2 $x $y $target 0.28
    via 2 $x $target
    dict lappend landing "$channel $net" $x
    lappend verticals [list $x [expr {min($y, $target)}] [expr {max($y, $target)}] $net]
}

# Start the cell
puts "ldo_erramp: drawing into $out"
file mkdir $out
load $cell -silent
box values 0 0 0 0
set track {}
set landing {}
set verticals {}

# Place XRQ over the low channel
puts "ldo_erramp: resistor"
set low_top [channel low 0.5]
set res_bottom [expr {$low_top + $clearance}]
lassign [resistor XRQ 0.5 $res_bottom $rq] rq_q1 rq_vcp rq_ring rq_right
foreach {pin net} [list $rq_q1 Q1 $rq_vcp VCP] {
    stub low {*}$pin $net sd
}
stub low {*}$rq_ring VSS ring

# Place the transistor rows right of the left risers
puts "ldo_erramp: transistors"
set left_risers [llength [lsearch -all -exact [lmap {net where span} $risers {set where}] left]]
set riser_x0 [expr {$rq_right + 1.0}]
set block_x [expr {$riser_x0 + $left_risers * $riser_pitch + 0.6}]

# The PMOS row ends where the longer NMOS row does, and both rows hug the
# middle channel, so that N1's devices stand over each other on short stubs.
lassign [mos_row $nmos_row [expr {$low_top + $row_clearance}] $block_x VSS 1] \
    nmos_pins nmos_rings nmos_right nmos_y nmos_half
set mid_top [channel mid [expr {$nmos_y + $nmos_half + $clearance}]]
lassign [mos_row $pmos_row [expr {$mid_top + $row_clearance}] $block_x VIN -1 $nmos_right] \
    pmos_pins pmos_rings pmos_right pmos_y pmos_half
set top_top [channel top [expr {$pmos_y + $pmos_half + $clearance}]]

foreach pin $nmos_pins {
    lassign $pin x y net kind l
    set rise [expr {$kind eq "gate" || ($kind eq "sd" && $net in $nmos_up && $l >= 0.8)}]
    stub [expr {$rise ? "mid" : "low"}] $x $y $net $kind
}
foreach pin $pmos_pins {
    lassign $pin x y net kind l
    set rise [expr {$kind in {gate up}}]
    stub [expr {$rise ? "top" : "mid"}] $x $y $net [expr {$kind eq "up" ? "sd" : $kind}]
}

# Join the wells of neighbours on the same body
set run {}
foreach {inst ring} [concat $pmos_rings {END {0 0 END}}] {
    lassign $ring x1 x2 body
    if {[llength $run] && [lindex $run 2] ne $body} {
        lassign $run run_x1 run_x2
        rect nwell [expr {$run_x1 - 0.3}] [expr {$pmos_y - $pmos_half - 0.3}] \
            [expr {$run_x2 + 0.3}] [expr {$pmos_y + $pmos_half + 0.3}]
        set run {}
    }
    if {[llength $run]} {
        lset run 1 $x2
    } else {
        set run [list $x1 $x2 $body]
    }
}
set edge [expr {max($nmos_right, $pmos_right) + 1.0}]

# Rise each net between its channels
puts "ldo_erramp: risers and tracks"
set riser_x $riser_x0
foreach {net where span} $risers {
    if {$where eq "left"} {
        set x $riser_x
        set riser_x [expr {$riser_x + $riser_pitch}]
    } else {
        set ring [expr {[dict exists $nmos_rings $where] ? \
            [dict get $nmos_rings $where] : [dict get $pmos_rings $where]}]
        set x [expr {[lindex $ring 1] + 0.25}]
    }
    set ys {}
    foreach name $span {
        lappend ys [dict get $track $name $net y]
        dict lappend landing "$name $net" $x
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    vwire m2 $x $y1 $y2 0.3
    foreach y $ys {
        via 2 $x $y
    }
    lappend verticals [list $x $y1 $y2 $net]
}

# Check that no two metal2 verticals meet
# Verticals of one net must either coincide or keep the spacing too, because
# their via2 landings would otherwise break the via2 spacing rule.
foreach a $verticals {
    lassign $a ax ay1 ay2 anet
    foreach b $verticals {
        lassign $b bx by1 by2 bnet
        set apart [expr {abs($ax - $bx)}]
        if {($anet ne $bnet || $apart > 0.001) && $apart < $stub_spacing
                && $ay1 < $by2 + 0.3 && $by1 < $ay2 + 0.3} {
            error "metal2 of $anet at x $ax meets $bnet at x $bx"
        }
    }
}

# Draw the tracks over their landings; ports run on to the edge
dict for {name nets} $track {
    dict for {net spec} $nets {
        if {![dict exists $landing "$name $net"]} {
            error "track $name $net has no landing"
        }
        set xs [dict get $landing "$name $net"]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $ports $net] && [dict get $ports $net] eq $name} {
            set x2 $edge
        }
        hwire m3 [dict get $spec y] $x1 $x2 [dict get $spec width]
    }
}

# Label the ports on metal3 at the right edge
set port_y {}
foreach {net name} $ports {
    dict set port_y $net [dict get $track $name $net y]
}
label_ports [dict keys $ports] $port_y $edge

# Write the layout
write_cell $cell $out
quit -noprompt
