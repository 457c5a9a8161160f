# ldo_ref layout

set cell ldo_ref
set out build/layout

# Resistor chains from one unit (res_high_po_0p35, l = 10)
# A chain is its start net and its segments, each as units, end net and, for
# the trim steps under one unit, the word parallel.
set chains {
    R2A {A {81 TS} {58 VSS}}
    R2B {B {139 VSS}}
    R1  {B {13 E8}}
    R3  {VBG {52 T5}}
    RSC {VIN {88 SC}}
    RSA {VIN {18 SA}}
    RSB {VIN {18 SB}}
    RS3 {VIN {18 S3}}
    RZ  {VP {60 ZC}}
    RLA {VIN {30 SLA}}
    RLB {VIN {30 SLB}}
    RLC {VIN {15 SLC}}
    RT  {T5 {4 T4} {2 T3} {1 T2} {2 T1 parallel} {4 T0 parallel} {8 VSS parallel}}
}

# Columns of each chain in each row of the array, bottom up
# R1, R2 and R3 share the four lower rows in equal parts, so that their
# ratios see the same gradients. The branch sources and the load
# degeneration are interleaved in rows of their own.
set array_rows {
    {R2A 35 R2B 35 R3 13 R1 3 RSC 22}
    {R2A 35 R2B 35 R3 13 R1 3 RSC 22}
    {R2A 35 R2B 35 R3 13 R1 3 RSC 22}
    {R2A 34 R2B 34 R3 13 R1 4 RSC 22}
    {RLA 30 RLB 30 RLC 15 RT 21}
    {RSA 18 RSB 18 RS3 18 RZ 60}
}
set run_length 4

# MOS rows, bottom up
# A row lists instance, generator, parameters and the nets of each finger as
# left strip, right strip, gate. Fingers with doverlap 0 sit on their own
# diffusion; fingers on VSS or VIN alone are shorted dummies.
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set switch {w 0.42 l 0.15}

set nmos_trim [list \
    XIN $nfet {w 0.5 l 0.15} {ENB VSS EN} \
    XZN $nfet $switch {NTD VSS ENB}]
set widths {5 0.75 4 1.5 3 3 2 6 1 12 0 24}
foreach {bit width} $widths {
    set next [expr {$bit ? "T[expr {$bit - 1}]" : "VSS"}]
    lappend nmos_trim XIT${bit}N $nfet $switch [list TN$bit VSS TRIM$bit] \
        XSW$bit $nfet [list w $width l 0.15] [list T$bit $next TN$bit]
}

# The amplifier's devices sit at the right ends of the rows, beside the
# risers, because Y1 tolerates little wire: 160 fF on it makes the loop
# ring and the start-up fire again, 60 fF does not.
# The tail and bias mirror first, then XNA and XNB between dummies
set nmos_core [list \
    XNTD $nfet {w 4 l 4} {NTD VSS NTD} \
    XNT  $nfet {w 4 l 4 nf 2 doverlap 0} {CSN VSS NTD  CSN VSS NTD} \
    XINL $nfet {w 13.44 l 1} {INJ VSS KN} \
    XINJ $nfet {w 0.42 l 0.5} {VP INJ SI} \
    XKN  $nfet {w 0.42 l 1} {KN VSS KN} \
    XKQ  $nfet {w 0.42 l 1} {KD VSS KN} \
    XKT  $nfet {w 0.42 l 1 nf 4 doverlap 0} {KS VSS KN  KS VSS KN  KS VSS KN  KS VSS KN} \
    XKP  $nfet {w 0.42 l 1 nf 2 doverlap 0} {S VSS KN  S VSS KN} \
    XKAB $nlvt {w 8 l 1 nf 2 doverlap 0} {KD KS VBG  S KS TS} \
    XZS  $nfet $switch {S VSS ENB} \
    XSIN $nfet $switch {SI VSS S} \
    XSNN $nfet $switch {SN VSS SI} \
    XSK  $nfet {w 4 l 4 nf 2 doverlap 0} {VP VSS NTD  VP VSS NTD} \
    XNP  $nlvt {w 16 l 4 nf 4 doverlap 0} {VSS VSS VSS  Y0 CSN A  Y1 CSN B  VSS VSS VSS} \
    XYN  $nfet $switch {Y1 Y0 SI}]

set pmos_trim [list \
    XIP $pfet {w 1 l 0.15} {ENB VIN EN} \
    XK1  $pfet $switch {K1 VIN ENB} \
    XK2  $pfet {w 0.42 l 16} {K2 K1 KN} \
    XK3  $pfet {w 0.42 l 16} {K3 K2 KN} \
    XK4  $pfet {w 0.42 l 16} {KN K3 KN} \
    XZD $pfet $switch {KD VIN EN} \
    XKC  $pfet {w 1 l 4} {KD VIN KD} \
    XKE  $pfet {w 1 l 4} {S VIN KD} \
    XSIP $pfet $switch {SI VIN S} \
    XSNP $pfet $switch {SN VIN SI}]
foreach {bit width} $widths {
    lappend pmos_trim XIT${bit}P $pfet $switch [list TN$bit VIN TRIM$bit]
}
lappend pmos_trim \
    XZP $pfet $switch {VP VIN EN} \
    XZ0 $pfet $switch {Y0 VIN EN} \
    XZ1 $pfet $switch {Y1 VIN EN} \
    XYP  $pfet $switch {Y1 Y0 SN}

# The three branch sources side by side, then the load pair and XLC
set pmos_core [list \
    XMC  $pfet {w 1 l 4} {NTD SC VP} \
    XMIR $pfet {w 8 l 4 nf 5 doverlap 0} {
        VIN VIN VIN  A SA VP  B SB VP  VBG S3 VP  VIN VIN VIN
    } \
    XLD  $pfet {w 6 l 2 nf 4 doverlap 0} {VIN VIN VIN  Y0 SLA Y0  Y1 SLB Y0  VIN VIN VIN} \
    XLC  $pfet {w 12 l 2} {VP SLC Y1}]

# These take the gate from the lower contact and send the strips up, so that
# the detector's output S lands in one channel only: it moves on tens of nA,
# and with about 90 fF of wire on S and on KD VBG overshot to 1.3 V and the
# injection started again.
set flipped {XKQ XKT XKP XKAB XZS XSIP}

# These take the gate from the lower contact too, so that the detector's
# mirror node KD stays in the same channel
set lowered {XKC XKE}
set critical {S KD KS Y1 Y0 VP}

set mos_rows [list $nmos_trim VSS $nmos_core VSS $pmos_trim VIN $pmos_core VIN]
set cm {w 18 l 18}
set ports {VIN VSS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBG}

# Pitches and clearances (um)
set column_pitch 0.83
# Contact heads of the resistor units, 2.5 nm under their centres so that
# vias land on the 5 nm grid
set head 5.995
set track_pitch 1.0
set riser_pitch 1.6
set ring_gap 1.0
set clearance 0.8
set pnp_pitch 6.44

source layout/primitives.tcl

# Expand a chain into steps of columns, end node and parallel flag
# A node inside a chain is named after the chain and the units before it.
proc chain_steps {name spec} {
    set steps {}
    set count 0
    foreach segment [lrange $spec 1 end] {
        lassign $segment units net mode
        if {$mode eq "parallel"} {
            lappend steps [list $units $net 1]
            continue
        }
        for {set unit 1} {$unit <= $units} {incr unit} {
            incr count
            lappend steps [list 1 [expr {$unit == $units ? $net : "$name.$count"}] 0]
        }
    }
    return $steps
}

# Cut a series piece into runs of run_length, the last one longer if odd
proc cut_piece {name in_node ends} {
    global run_length
    set runs {}
    set count [llength $ends]
    set start 0
    while {$start < $count} {
        set length [expr {min($run_length, $count - $start)}]
        if {$count - $start == $run_length + 1} {
            incr length
        }
        set out_node [lindex $ends [expr {$start + $length - 1}]]
        lappend runs [list $name $in_node $out_node $length 0]
        set in_node $out_node
        incr start $length
    }
    return $runs
}

# Plan a row of the array: runs of each chain spread evenly along it
# Runs of one chain that meet are joined into one where the node between
# them is inside the chain.
proc plan_row {row} {
    global steps cursor node
    set keyed {}
    foreach {name columns} $row {
        set runs {}
        set used 0
        set ends {}
        set in_node [dict get $node $name]
        while {$used < $columns} {
            lassign [lindex [dict get $steps $name] [dict get $cursor $name]] \
                width end parallel
            dict incr cursor $name
            incr used $width
            if {$parallel} {
                lappend runs {*}[cut_piece $name $in_node $ends]
                if {[llength $ends]} {
                    set in_node [lindex $ends end]
                }
                set ends {}
                lappend runs [list $name $in_node $end $width 1]
                set in_node $end
                continue
            }
            lappend ends $end
            if {![string match $name.* $end]} {
                lappend runs {*}[cut_piece $name $in_node $ends]
                set in_node $end
                set ends {}
            }
        }
        lappend runs {*}[cut_piece $name $in_node $ends]
        if {[llength $ends]} {
            set in_node [lindex $ends end]
        }
        dict set node $name $in_node
        set count [llength $runs]
        set index 0
        foreach run $runs {
            lappend keyed [list [expr {($index + 0.5) / $count}] $run]
            incr index
        }
    }

    set merged {}
    foreach item [lsort -real -index 0 $keyed] {
        set run [lindex $item 1]
        lassign $run name in_node out_node length parallel
        set last [lindex $merged end]
        if {[llength $last] && [lindex $last 0] eq $name && !$parallel
                && ![lindex $last 4] && [string match $name.* $in_node]} {
            lset merged end 2 $out_node
            lset merged end 3 [expr {[lindex $last 3] + $length}]
            continue
        }
        lappend merged $run
    }
    return $merged
}

# Register a track key in a channel; side a takes stubs from above, b from below
proc register {channel side key} {
    global keys
    if {![dict exists $keys $channel] || "$key.$side" ni [dict get $keys $channel]} {
        dict lappend keys $channel $key.$side
    }
}

# Add a pin that a stub takes to its track
proc pin {channel side key node x y kind} {
    global pins
    lappend pins [list $channel $key.$side $node $x $y $kind]
}

# Key of a node's track: its chain for a node inside a chain, else its net
proc node_key {node} {
    return [lindex [split $node .] 0]
}

# Draw a row of the array centred at cx cy, traversed in direction
# Returns the left and right edges of its ring.
proc draw_row {index gencell runs columns cx cy direction} {
    global column_pitch head
    place XR$index $gencell $cx $cy
    set top [expr {$cy + $head}]
    set bottom [expr {$cy - $head}]
    set first [expr {$cx - ($columns - 1) / 2.0 * $column_pitch}]
    set used 0
    foreach run $runs {
        incr used [lindex $run 3]
    }
    set left [expr {($columns - $used) / 2}]
    set right [expr {$columns - $used - $left}]

    # Tie the dummies at both ends to the ring
    set ring_y [expr {$cy - 7.645}]
    foreach {from to outer} [list 0 [expr {$left - 1}] -0.5 \
            [expr {$columns - $right}] [expr {$columns - 1}] 0.5] {
        set x1 [expr {$first + $from * $column_pitch}]
        set x2 [expr {$first + $to * $column_pitch}]
        set x_tie [expr {$outer < 0 ? $x1 + $outer : $x2 + $outer}]
        hwire m1 $top [expr {min($x1, $x_tie)}] [expr {max($x2, $x_tie)}] 0.3
        hwire m1 $bottom [expr {$x1 - 0.125}] [expr {$x2 + 0.125}] 0.3
        rect m1 [expr {$x1 - 0.125}] $ring_y [expr {$x2 + 0.125}] $bottom
        vwire m1 $x_tie $ring_y $top 0.17
    }
    pin $index a VSS VSS [expr {$first - 0.3}] $ring_y via

    # Join each run and pin its ends
    # Odd and parallel runs end at the top, taken down between columns on
    # metal2.
    set column [expr {$direction > 0 ? $left : $columns - 1 - $right}]
    set run_index 0
    foreach run $runs {
        lassign $run name in_node out_node length parallel
        set xs {}
        for {set unit 0} {$unit < $length} {incr unit} {
            lappend xs [expr {$first + $column * $column_pitch}]
            incr column $direction
        }
        if {$parallel} {
            foreach y [list $top $bottom] {
                hwire m1 $y [expr {min([lindex $xs 0], [lindex $xs end]) - 0.125}] \
                    [expr {max([lindex $xs 0], [lindex $xs end]) + 0.125}] 0.3
            }
        } else {
            for {set unit 0} {$unit < $length - 1} {incr unit} {
                set x1 [lindex $xs $unit]
                set x2 [lindex $xs [expr {$unit + 1}]]
                hwire m1 [expr {$unit % 2 ? $bottom : $top}] \
                    [expr {min($x1, $x2) - 0.125}] [expr {max($x1, $x2) + 0.125}] 0.3
            }
        }
        pin $index a [node_key $in_node] $in_node [lindex $xs 0] $bottom sd
        set x [lindex $xs end]
        if {!$parallel && $length % 2 == 0} {
            pin $index a [node_key $out_node] $out_node $x $bottom sd
        } else {
            set gap [expr {$x + $direction * $column_pitch / 2.0}]
            via 1 $x $top n
            hwire m2 $top $x $gap 0.26
            set next [lindex $runs [expr {$run_index + 1}]]
            if {[llength $next] && [lindex $next 1] eq $out_node} {
                # Bridge to the next run's pin where it starts on this node
                vwire m2 $gap $bottom $top 0.2
                hwire m2 $bottom $gap [expr {$gap + $direction * $column_pitch / 2.0}] 0.26
            } else {
                pin $index a [node_key $out_node] $out_node $gap $top m2
            }
        }
        incr run_index
    }
    return [list [expr {$first - 0.74}] [expr {$first + ($columns - 1) * $column_pitch + 0.74}]]
}

# Generate a device once for every row that uses it
proc device {type params} {
    global devices
    set params [dict merge {viagb 100} $params]
    if {![dict exists $devices [list $type $params]]} {
        dict set devices [list $type $params] [generate $type $params]
    }
    return [dict get $devices [list $type $params]]
}

# Width of a row of MOS devices placed gap apart
proc row_width {row gap} {
    set width [expr {-$gap}]
    foreach {inst type params nets} $row {
        lassign [ring_box [device $type $params]] rx1 ry1 rx2 ry2
        set width [expr {$width + $rx2 - $rx1 + $gap}]
    }
    return $width
}

# Place a row of MOS devices ending at right with ring bottoms at bottom
# Strips and rings go to the channel below and gates to the one above, except
# for the flipped and lowered devices.
proc mos_row {row below bottom right gap ring_net} {
    global flipped lowered
    set half 0
    foreach {inst type params nets} $row {
        set half [expr {max($half, [lindex [ring_box [device $type $params]] 3])}]
    }
    set y [expr {$bottom + $half}]
    set x [expr {$right - [row_width $row $gap]}]
    set x1 $x
    foreach {inst type params nets} $row {
        set gencell [device $type $params]
        lassign [ring_box $gencell] rx1 ry1 rx2 ry2
        set cx [expr {$x - $rx1}]
        place $inst $gencell $cx $y
        set x [expr {$cx + $rx2 + $gap}]
        foreach finger [mos_fingers $type [dict merge {viagb 100} $params] $cx $y $nets] {
            lassign $finger fx left_x right_x upper lower finger_nets
            lassign $finger_nets left right gate
            if {$inst in $flipped} {
                pin [expr {$below + 1}] b $left $left $left_x [expr {$y + 0.025}] sd
                pin [expr {$below + 1}] b $right $right $right_x [expr {$y + 0.025}] sd
                pin $below a $gate $gate $fx $lower via
                pad $fx $upper
                continue
            }
            pin $below a $left $left $left_x [expr {$y - 0.025}] sd
            pin $below a $right $right $right_x [expr {$y - 0.025}] sd
            if {$inst in $lowered} {
                pin $below a $gate $gate $fx $lower via
                pad $fx $upper
                continue
            }
            pin [expr {$below + 1}] b $gate $gate $fx $upper via
            pad $fx $lower
        }
        pin $below a $ring_net $ring_net [expr {$cx + $rx1}] [expr {$y + $ry1}] via
    }
    if {$ring_net eq "VIN"} {
        rect nwell [expr {$x1 - 0.3}] [expr {$y - $half - 0.3}] \
            [expr {$x - $gap + 0.3}] [expr {$y + $half + 0.3}]
    }
    return [expr {$y + $half}]
}

# Lay out the tracks of a channel from y: stubs from below first, the
# resistor chains' own tracks last, and the critical nodes' tracks next to
# their rows
# Each node inside a chain is a tap on a distributed RC line, so its stubs are
# kept short: with long ones the core's delay made the start-up ring.
proc channel {index y} {
    global keys track track_pitch chains critical
    set names [dict get $keys $index]
    set own [lmap name [dict keys $chains] {expr {"$name.a" in $names ? "$name.a" : [continue]}}]
    set near [lmap net $critical {expr {"$net.b" in $names ? "$net.b" : [continue]}}]
    set ordered $near
    foreach name [lsearch -all -inline $names *.b] {
        if {$name ni $near} {
            lappend ordered $name
        }
    }
    set near [lmap net $critical {expr {"$net.a" in $names ? "$net.a" : [continue]}}]
    foreach name [lsearch -all -inline $names *.a] {
        if {$name ni $own && $name ni $near} {
            lappend ordered $name
        }
    }
    lappend ordered {*}$own {*}$near
    foreach key $ordered {
        dict set track $index $key $y
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch + 0.2}]
}

# Start the cell
puts "ldo_ref: drawing into $out"
file mkdir $out
load $cell -silent
box values 0 0 0 0
set pins {}
set keys {}
set track {}
set landing {}

# Plan the array
puts "ldo_ref: resistor array"
set steps {}
set cursor {}
set node {}
dict for {name spec} $chains {
    dict set steps $name [chain_steps $name $spec]
    dict set cursor $name 0
    dict set node $name [lindex $spec 0]
}
set plans {}
set columns 0
foreach row $array_rows {
    set runs [plan_row $row]
    lappend plans $runs
    set used 0
    foreach run $runs {
        incr used [lindex $run 3]
    }
    set columns [expr {max($columns, $used + 2)}]
}
dict for {name spec} $chains {
    if {[dict get $cursor $name] != [llength [dict get $steps $name]]} {
        error "chain $name is not fully placed"
    }
}

# Register every channel's tracks before any is laid out
set index 0
foreach runs $plans {
    register $index a VSS
    foreach run $runs {
        register $index a [node_key [lindex $run 1]]
        register $index a [node_key [lindex $run 2]]
    }
    incr index
}
foreach {row ring_net} $mos_rows {
    register $index a $ring_net
    foreach {inst type params nets} $row {
        foreach {left right gate} $nets {
            if {$inst in $lowered} {
                register $index a $left
                register $index a $right
                register $index a $gate
            } elseif {$inst in $flipped} {
                register [expr {$index + 1}] b $left
                register [expr {$index + 1}] b $right
                register $index a $gate
            } else {
                register $index a $left
                register $index a $right
                register [expr {$index + 1}] b $gate
            }
        }
    }
    incr index
}
foreach net {VSS A E8 ZC Y1} {
    register $index a $net
}

# Draw the array rows, each over its channel
set gencell [generate sky130_fd_pr__res_high_po_0p35 \
    [list l 10 nx $columns guard 1 viagb 100]]
set half [expr {[lindex [ring_box $gencell] 3] + 0.21}]
set x_left 8.0
set cx [expr {$x_left + 0.95 + ($columns - 1) / 2.0 * $column_pitch}]
set y 0.5
set index 0
foreach runs $plans {
    set y [channel $index $y]
    set cy [expr {$y + $clearance + $half}]
    set direction [expr {$index % 2 ? -1 : 1}]
    lassign [draw_row $index $gencell $runs $columns $cx $cy $direction] ring_left ring_right
    set y [expr {$cy + $half}]
    incr index
}
set array_right [expr {$ring_right + 0.21}]

# Place the MOS rows over their channels, flush right
# Strip vias sit 25 nm off the centre, away from the gate contact in use,
# which a 0.42 um NMOS would otherwise crowd.
puts "ldo_ref: transistors"
set devices {}
set block_right $array_right
foreach {row ring_net} $mos_rows {
    set block_right [expr {max($block_right, $x_left + [row_width $row $ring_gap])}]
}
foreach {row ring_net} $mos_rows {
    set y [channel $index $y]
    set top [mos_row $row $index [expr {$y + 1.2}] $block_right $ring_gap $ring_net]
    set y [expr {$top + $clearance}]
    incr index
}
set rights [list $block_right]
set y [channel $index $y]

# Place the PNPs: Q1 in the centre of Q2's eight, dummies around them
puts "ldo_ref: PNPs and Cc"
set px [expr {$x_left + 0.5}]
set py [expr {$y + 3.0}]
box values [um $px] [um $py] [um $px] [um $py]
fixed QP sky130_fd_pr__pnp_05v5_W3p40L3p40 {nx 5 ny 5}
set pnp_right [expr {$px + 4 * $pnp_pitch + 6.7}]
for {set j 0} {$j < 5} {incr j} {
    set uy [expr {$py + $j * $pnp_pitch}]

    # Tie the collector and base rings of each row to VSS on metal1
    rect m1 [expr {$px + 0.2}] [expr {$uy + 0.2}] [expr {$pnp_right - 0.2}] [expr {$uy + 1.25}]
    for {set i 0} {$i < 5} {incr i} {
        set ux [expr {$px + $i * $pnp_pitch}]
        rect viali [expr {$ux + 0.2}] [expr {$uy + 0.2}] [expr {$ux + 0.7}] [expr {$uy + 0.55}]
        rect viali [expr {$ux + 5.25}] [expr {$uy + 1.0}] [expr {$ux + 5.65}] [expr {$uy + 1.25}]
        if {$i % 4 == 0 || $j % 4 == 0} {
            rect m1 [expr {$ux + 2.0}] [expr {$uy + 1.2}] [expr {$ux + 4.7}] [expr {$uy + 1.9}]
            continue
        }
        # emitters leave on metal2, offset by row so that they pass each other
        set net [expr {$i == 2 && $j == 2 ? "A" : "E8"}]
        pin $index a $net $net [expr {$ux + 3.35 + ($j - 2) * 1.0}] [expr {$uy + 3.35}] via
    }
}
rect m1 [expr {$px + 0.2}] [expr {$py + 0.2}] [expr {$px + 0.6}] [expr {$py + 4 * $pnp_pitch + 1.25}]
pin $index a VSS VSS [expr {$px + 0.4}] [expr {$py + 0.5}] via

# Place Cc at the right end of the row
# ZC is taken from the bottom plate's contact strip and Y1 from the top plate
# on metal4, each far enough from the MIM cap's metal3.
set gencell [generate sky130_fd_pr__cap_mim_m3_1 $cm]
lassign [ring_box $gencell] fx1 fy1 fx2 fy2
set cc_x [expr {$block_right - ($fx2 - $fx1) - 1.46}]
place XCC $gencell [expr {$cc_x - $fx1}] [expr {$py - $fy1}]
pin $index a ZC ZC [expr {$cc_x + $fx2 - $fx1 + 0.8}] [expr {$py + 0.6}] m3
rect m4 [expr {$cc_x + 2.0}] [expr {$py - 2.1}] [expr {$cc_x + 2.8}] [expr {$py + 1.2}]
via 3 [expr {$cc_x + 2.4}] [expr {$py - 1.8}]
rect m3 [expr {$cc_x + 2.1}] [expr {$py - 2.1}] [expr {$cc_x + 2.7}] [expr {$py - 1.5}]
pin $index a Y1 Y1 [expr {$cc_x + 2.4}] [expr {$py - 1.8}] m3
lappend rights [expr {$cc_x + $fx2 - $fx1 + 2.5}]

# Stub each pin to its track: via1, metal2, via2
puts "ldo_ref: stubs, risers and tracks"
foreach item $pins {
    lassign $item channel key node x y kind
    if {![dict exists $track $channel $key]} {
        error "channel $channel has no track $key"
    }
    set target [dict get $track $channel $key]
    switch $kind {
        sd {via 1 $x $y n}
        via {via 1 $x $y}
        m3 {via 2 $x $y}
    }
    vwire m2 $x $y $target 0.2
    via 2 $x $target
    dict lappend landing [list $channel $key $node] $x
}

# Carry each chain from row to row at the end where the lower row leaves off
set chain_index [dict create]
set right_edge [tcl::mathfunc::max {*}$rights]
set spans {}
dict for {item xs} $landing {
    lassign $item channel key node
    if {[string match *.* $node]} {
        dict lappend spans $node $channel
    }
}
dict for {node channels} $spans {
    if {[llength $channels] == 1} {
        continue
    }
    lassign [lsort -integer $channels] low high
    set key [node_key $node].a
    set chain [node_key $node]
    if {![dict exists $chain_index $chain]} {
        dict set chain_index $chain [dict size $chain_index]
    }
    set offset [expr {0.6 + [dict get $chain_index $chain] * $riser_pitch}]
    set x [expr {$low % 2 ? $x_left - $offset : $array_right + $offset}]
    set y1 [dict get $track $low $key]
    set y2 [dict get $track $high $key]
    vwire m2 $x $y1 $y2 0.3
    foreach channel [list $low $high] {
        via 2 $x [dict get $track $channel $key]
        dict lappend landing [list $channel $key $node] $x
    }
    set right_edge [expr {max($right_edge, $array_right + $offset + 0.5)}]
}

# Rise each net that has several tracks: within its channel where it has one,
# else at the nearer side, the amplifier's nodes nearest the rows
set riser_x [expr {$right_edge + 1.0}]
set left_x [expr {$x_left - 1.0 - [dict size $chain_index] * $riser_pitch}]
set middle [expr {($x_left + $block_right) / 2.0}]
set net_tracks {}
set net_xs {}
dict for {item xs} $landing {
    lassign $item channel key node
    if {![string match *.* $node]} {
        dict lappend net_tracks $node [list $channel $key]
        dict lappend net_xs $node {*}$xs
    }
}
# Find a place for a riser within one channel, clear of its stubs
proc free_x {channel x} {
    global landing taken x_left block_right
    set used [dict get $taken $channel]
    dict for {item xs} $landing {
        if {[lindex $item 0] == $channel} {
            lappend used {*}$xs
        }
    }
    for {set step 0} {$step < 400} {incr step} {
        set try [expr {$x + ($step % 2 ? 1 : -1) * ($step / 2) * 0.1}]
        if {$try < $x_left || $try > $block_right} {
            continue
        }
        set clear 1
        foreach other $used {
            if {abs($other - $try) < 0.7} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $try
        }
    }
    error "no room for a riser in channel $channel"
}

set taken [dict create]
dict for {channel names} $keys {
    dict set taken $channel {}
}
set first {Y1 Y0 VP ZC}
set order [concat $first [lmap net [dict keys $net_tracks] {
    expr {$net in $first ? [continue] : $net}
}]]
foreach net $order {
    set items [dict get $net_tracks $net]
    if {[llength $items] == 1} {
        continue
    }
    set xs [dict get $net_xs $net]
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set channels [lsort -unique [lmap item $items {lindex $item 0}]]
    if {[llength $channels] == 1} {
        set x [free_x $channels $mean]
    } elseif {$mean < $middle} {
        set x $left_x
        set left_x [expr {$left_x - $riser_pitch}]
    } else {
        set x $riser_x
        set riser_x [expr {$riser_x + $riser_pitch}]
    }
    dict lappend taken [lindex $channels 0] $x
    set ys [lmap item $items {dict get $track {*}$item}]
    vwire m2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
    foreach item $items y $ys {
        via 2 $x $y
        dict lappend landing [list {*}$item $net] $x
    }
}
set edge [expr {$riser_x + 1.0}]

# Draw the tracks over their landings; ports run on to the edge
set port_y {}
dict for {item xs} $landing {
    lassign $item channel key node
    set y [dict get $track $channel $key]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$node in $ports && ![dict exists $port_y $node]} {
        set x2 $edge
        dict set port_y $node $y
    }
    hwire m3 $y $x1 $x2 0.4
}

# Label the ports on metal3 at the right edge
label_ports $ports $port_y $edge

# Write the layout
write_cell $cell $out
quit -noprompt
