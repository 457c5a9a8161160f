# ldo_sre layout

set cell ldo_sre
set out build/layout

# Sizes and nets
# A row lists instance, generator, parameters and the nets of each finger as
# left strip, right strip, gate. Rows are drawn left to right; a new device is
# one more entry, and the channels take its stubs.
set nmos_row {
    XIN  sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15} {ENB VSS EN}
    XSE  sky130_fd_pr__nfet_01v8 {w 2 l 0.15}   {PE IB EN}
    XM14 sky130_fd_pr__nfet_01v8 {w 1 l 0.5}    {VG VSS B}
}
# XMDE and XM24 as 4 + 1 units of 1/1 with a dummy at each end, XM24 central
# Four 1/1 units sit in another model bin than the schematic's single 4/1
# XMDE: at tt they need 0.99 V of Vsg for 1 uA, not 1.05 V, so the extracted
# XM24 carries 0.23 uA where the schematic gives 0.57 uA.
set pmos_row {
    XIP  sky130_fd_pr__pfet_01v8 {w 1 l 0.15}    {ENB VIN EN}
    XCE  sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15} {PE VIN EN}
    XPR  sky130_fd_pr__pfet_01v8 {w 1 l 1 nf 7 doverlap 0} {
        VIN VIN VIN   VIN PE PE   PE VIN PE   B VIN A
        VIN PE PE     PE VIN PE   VIN VIN VIN
    }
}
set ra {l 1500 segments 40}
set rb {l 300 segments 8}
set ca {w 12.2 l 12.2}

# Channels, bottom up; each track is net, width
# In the middle channel the NMOS gates land below the PMOS strips, so that
# stubs from the two rows never overlap.
set channels {
    low {VSS 0.5 VG 0.5 IB 0.4 ENB 0.4 PE 0.4 A 0.4 B 0.4}
    mid {EN 0.4 B 0.4 ENB 0.4 VIN 0.5 PE 0.4}
    top {EN 0.4 VIN 0.4 PE 0.4 A 0.4}
}
set risers {PE A B ENB EN VIN}
set ports {VIN VSS EN IB VOUT VG}

# Pitches and clearances (um)
set track_pitch 0.9
set ring_gap 1.0
set clearance 0.8
set row_clearance 1.2
set cap_clearance 1.6
set riser_pitch 0.8

source layout/primitives.tcl

# Place a row of MOS devices from x, ring bottoms at or above bottom
# Returns the pins (x y net kind, kind being sd, gate or ring), the row's
# right end, and the centre height and half height of its rings.
proc mos_row {row bottom x gap ring_net} {
    set half 0
    foreach {inst type params nets} $row {
        set params [dict merge {viagb 100} $params]
        dict set cells $inst [generate $type $params]
        set half [expr {max($half, [lindex [ring_box [dict get $cells $inst]] 3])}]
    }
    set y [expr {$bottom + $half}]

    set pins {}
    foreach {inst type params nets} $row {
        set gencell [dict get $cells $inst]
        lassign [ring_box $gencell] rx1 ry1 rx2 ry2
        set cx [expr {$x - $rx1}]
        place $inst $gencell $cx $y
        set x [expr {$cx + $rx2 + $gap}]

        # Pins on the strips and the upper gate contact; the lower one gets a pad
        foreach finger [mos_fingers $type $params $cx $y $nets] {
            lassign $finger fx left_x right_x top below finger_nets
            lassign $finger_nets left right gate
            lappend pins [list $left_x $y $left sd]
            lappend pins [list $right_x $y $right sd]
            lappend pins [list $fx $top $gate gate]
            pad $fx $below
        }
        lappend pins [list [expr {$cx + $rx1}] [expr {$y + $ry1}] $ring_net ring]
    }
    return [list $pins $x $y $half]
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
    global track landing
    set target [dict get $track $channel $net y]
    via 1 $x $y [expr {$kind eq "sd" ? "n" : ""}]
    vwire m2 $x $y $target 0.28
    via 2 $x $target
    dict lappend landing "$channel $net" $x
}

# Start the cell
puts "ldo_sre: drawing into $out"
file mkdir $out
load $cell -silent
box values 0 0 0 0
set track {}
set landing {}

# Place the resistors over the low channel
puts "ldo_sre: resistors"
set low_top [channel low 0.5]
set res_bottom [expr {$low_top + $clearance}]
lassign [resistor XRA 0.5 $res_bottom $ra] ra_pe ra_a ra_ring ra_right res_top
lassign [resistor XRB [expr {$ra_right + $ring_gap}] $res_bottom $rb] \
    rb_b rb_vss rb_ring rb_right

foreach {pin net} [list $ra_pe PE $ra_a A $rb_b B $rb_vss VSS] {
    stub low {*}$pin $net sd
}
stub low {*}$ra_ring VSS ring
stub low {*}$rb_ring VSS ring

# Place the transistor rows right of the risers
puts "ldo_sre: transistors"
set riser_x0 [expr {$rb_right + 1.0}]
set block_x [expr {$riser_x0 + [llength $risers] * $riser_pitch + 0.6}]
lassign [mos_row $nmos_row [expr {$low_top + $row_clearance}] $block_x $ring_gap VSS] \
    nmos_pins nmos_right nmos_y nmos_half
set mid_top [channel mid [expr {$nmos_y + $nmos_half + $clearance}]]
lassign [mos_row $pmos_row [expr {$mid_top + $row_clearance}] $block_x $ring_gap VIN] \
    pmos_pins pmos_right pmos_y pmos_half
set top_top [channel top [expr {$pmos_y + $pmos_half + $clearance}]]

foreach pin $nmos_pins {
    lassign $pin x y net kind
    stub [expr {$kind eq "gate" ? "mid" : "low"}] $x $y $net $kind
}
foreach pin $pmos_pins {
    lassign $pin x y net kind
    stub [expr {$kind eq "gate" ? "top" : "mid"}] $x $y $net $kind
}

# Join the PMOS wells into one
set well_x1 [expr {$block_x - 0.3}]
set well_x2 [expr {$pmos_right - $ring_gap + 0.3}]
rect nwell $well_x1 [expr {$pmos_y - $pmos_half - 0.3}] \
    $well_x2 [expr {$pmos_y + $pmos_half + 0.3}]

# Place Ca above the top channel
puts "ldo_sre: capacitor"
set gencell [generate sky130_fd_pr__cap_mim_m3_1 $ca]
lassign [ring_box $gencell] fx1 fy1 fx2 fy2
set ca_x [expr {$block_x - $fx1}]
set ca_y [expr {$top_top + $cap_clearance - $fy1}]
place XCA $gencell $ca_x $ca_y
select cell XCA
lassign [lmap value [select bbox] {magic::i2u $value}] ca_left ca_bottom ca_right ca_top
select clear
set edge [expr {max($ca_right, $nmos_right, $pmos_right) + 1.0}]

# Rise each net between its channels
puts "ldo_sre: risers and tracks"
set riser_x $riser_x0
foreach net $risers {
    set ys {}
    dict for {name nets} $track {
        if {[dict exists $nets $net]} {
            lappend ys [dict get $nets $net y]
            dict lappend landing "$name $net" $riser_x
        }
    }
    if {$net eq "A"} {
        lappend ys $ca_y
    }
    vwire m2 $riser_x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
    foreach y $ys {
        via 2 $riser_x $y
    }
    dict set riser $net $riser_x
    set riser_x [expr {$riser_x + $riser_pitch}]
}

# Tie Ra's far end to the top plate on metal4
set a_x [dict get $riser A]
via 3 $a_x $ca_y
rect m3 [expr {$a_x - 0.3}] [expr {$ca_y - 0.3}] [expr {$a_x + 0.3}] [expr {$ca_y + 0.3}]
hwire m4 $ca_y [expr {$a_x - 0.2}] [expr {$ca_left + 1.5}] 0.6

# Bring VOUT, the bottom plate, out on metal3
hwire m3 $ca_y [expr {$ca_right - 1.0}] $edge 2.0

# Draw the tracks over their landings; ports run on to the edge
set port_y {}
dict for {name nets} $track {
    dict for {net spec} $nets {
        if {![dict exists $landing "$name $net"]} {
            error "track $name $net has no landing"
        }
        set xs [dict get $landing "$name $net"]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$net in $ports && ![dict exists $port_y $net]} {
            set x2 $edge
            dict set port_y $net [dict get $spec y]
        }
        hwire m3 [dict get $spec y] $x1 $x2 [dict get $spec width]
    }
}
dict set port_y VOUT $ca_y

# Label the ports on metal3 at the right edge
label_ports $ports $port_y $edge

# Write the layout
write_cell $cell $out
quit -noprompt
