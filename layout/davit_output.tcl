# ---------------------------------------------------------------------------
# davit_output.tcl    Class-AB output stage and Miller compensation
# ---------------------------------------------------------------------------

source layout/netlist.tcl
set devices [read_leaf davit_output]

drc off
cellname rename (UNNAMED) davit_output

# ---------------------------------------------------------------------------
# Rules and pitches (um)
# ---------------------------------------------------------------------------

set row_gap       0.6
set rail_width    2.0
set rail_gap      1.0
set track_width   0.38
set out_width     1.2
set track_space   0.3
set channel_edge  1.0
set cap_limit     75.0
set cap_gap       1.0
set plate_inset   0.8
set strap_width   3.0

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc micron {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [micron [expr {min($x1, $x2)}]] [micron [expr {min($y1, $y2)}]] \
        [micron [expr {max($x1, $x2)}]] [micron [expr {max($y1, $y2)}]]
    paint $layer
}

# The kit's via procedures add the endcaps on both metals. They read the box
# in internal units, while this script works in microns.
proc cut {level x y {width 0.2} {height 0.2}} {
    set left   [expr {round(($x - $width / 2.0) * 200.0) / 200.0}]
    set bottom [expr {round(($y - $height / 2.0) * 200.0) / 200.0}]
    box values [micron $left] [micron $bottom] \
        [micron [expr {$left + $width}]] [micron [expr {$bottom + $height}]]
    units internal
    sg13g2::via${level}_draw
    units microns
}

# Vertical Metal2 or Metal4 wire of minimum width
proc stub {layer x y1 y2} {
    paint_box $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc label_at {name} {
    box values -1000um -1000um -1000um -1000um
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 <= -999} {
        error "generator drew no label $name"
    }
    return [list $x1 $y1]
}

proc shift {name dx dy} {
    select cell $name
    if {$dx > 0} { move e [micron $dx] } elseif {$dx < 0} { move w [micron [expr {-$dx}]] }
    if {$dy > 0} { move n [micron $dy] } elseif {$dy < 0} { move s [micron [expr {-$dy}]] }
    select clear
}

proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# ---------------------------------------------------------------------------
# MOS placement
# ---------------------------------------------------------------------------

# Draws one netlist MOS with its bounding box at left, its top (NMOS) or its
# bottom (PMOS) at edge, and returns where its stripes and gate bar are.
proc place_mos {name left edge} {
    global devices
    set model   [dict get $devices $name model]
    set fingers [expr {int([size_of $devices $name ng])}]
    set finger  [expr {double([size_of $devices $name w]) / $fingers}]
    set length  [size_of $devices $name l]
    set nmos    [string match *nmos $model]

    box values 0 0 0 0
    magic::gencell sg13g2::$model $name w $finger l $length nf $fingers \
        guard 1 conn_gates 1 viagate 0

    lassign [bounds $name] x1 y1 x2 y2
    shift $name [expr {$left - $x1}] [expr {$nmos ? $edge - $y2 : $edge - $y1}]

    set first  [expr {$fingers == 1 ? "D" : "D0"}]
    set second [expr {$fingers == 1 ? "S" : "S1"}]
    lassign [label_at $name/$first] x0 centre
    lassign [label_at $name/$second] next
    lassign [label_at $name/G] - gate

    # G marks the upper gate bar, so a PMOS mirrors it to reach the lower bar
    # that faces the channel. Both bars stay, because a gate that ends without
    # one comes too close to the tie ring (pSD.i, pSD.j).
    if {!$nmos} {
        set gate [expr {2.0 * $centre - $gate}]
    }

    # The generator's Metal2 stripes stop 0.03 um short of the finger ends,
    # and its tie ring runs 0.62 um beyond them.
    set half [expr {$finger / 2.0 - 0.03}]
    return [dict create name $name nets [dict get $devices $name nets] \
        fingers $fingers x0 $x0 pitch [expr {$next - $x0}] centre $centre \
        half $half ring [expr {$half + 0.62}] gate $gate \
        bounds [bounds $name] channel [expr {$nmos ? 1 : -1}]]
}

# Places a row of MOS from x = 0, all aligned on edge
proc place_row {names edge} {
    global row_gap
    set row {}
    set left 0.0
    foreach name $names {
        set device [place_mos $name $left $edge]
        lappend row $device
        set left [expr {[lindex [dict get $device bounds] 2] + $row_gap}]
    }
    return $row
}

proc row_extent {row index pick} {
    set values {}
    foreach device $row { lappend values [lindex [dict get $device bounds] $index] }
    return [tcl::mathfunc::$pick {*}$values]
}

# ---------------------------------------------------------------------------
# Channel tracks
# ---------------------------------------------------------------------------

# Nets that a row brings into the channel, in the order they are stacked
# from the middle of the channel outward. The nets that both rows use come
# first, so their Metal4 jumpers stay short.
proc channel_nets {names rail} {
    global devices
    set order {OUT GN GP VABN VABP NA PA VBN VBP}
    set used {}
    foreach name $names {
        lassign [dict get $devices $name nets] drain gate source
        foreach net [list $drain $gate $source] {
            if {$net ne $rail && $net ni $used} { lappend used $net }
        }
    }
    return [lsort -command [list order_of $order] $used]
}

proc order_of {order a b} {
    set ia [lsearch $order $a]
    set ib [lsearch $order $b]
    if {$ia < 0} { set ia 99 }
    if {$ib < 0} { set ib 99 }
    return [expr {$ia - $ib}]
}

proc width_of {net} {
    global track_width out_width
    return [expr {$net eq "OUT" ? $out_width : $track_width}]
}

proc stack_height {nets} {
    global track_space
    set height [expr {-$track_space}]
    foreach net $nets { set height [expr {$height + [width_of $net] + $track_space}] }
    return $height
}

# Stacks tracks from edge in direction step, returns net -> centre y
proc stack_tracks {nets edge step} {
    global track_space
    set centres [dict create]
    set y $edge
    foreach net $nets {
        set width [width_of $net]
        dict set centres $net [expr {$y + $step * $width / 2.0}]
        set y [expr {$y + $step * ($width + $track_space)}]
    }
    return $centres
}

# ---------------------------------------------------------------------------
# MOS wiring
# ---------------------------------------------------------------------------

# Source/drain stripes that are not on the rail, and the gate, go to their
# channel track on Metal2; the rail stripes and the tie ring go to the rail.
proc wire_mos {device tracks side rail_net rail_y} {
    global rail_width reach
    lassign [dict get $device nets] drain gate source bulk
    set x0        [dict get $device x0]
    set pitch     [dict get $device pitch]
    set centre    [dict get $device centre]
    set half      [dict get $device half]
    set direction [dict get $device channel]
    set via_rail  [expr {$rail_width - 0.2}]
    set ring      [expr {$centre - $direction * [dict get $device ring]}]

    for {set k 0} {$k <= [dict get $device fingers]} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set net [expr {$k % 2 ? $source : $drain}]
        if {$net eq $rail_net} {
            stub m2 $x [expr {$centre - $direction * $half}] $rail_y
            cut 2 $x $rail_y 0.2 $via_rail
            continue
        }
        set y [dict get $tracks $net]
        stub m2 $x [expr {$centre + $direction * $half}] $y
        cut 2 $x $y 0.2 [expr {[width_of $net] - 0.1}]
        lappend reach($side,$net) $x

        # Tie ring to the rail, on the free stripe positions. The via sits
        # 0.02 um outward so that its Metal1 pad stays clear of the fingers.
        if {$bulk eq $rail_net} {
            set tie [expr {$ring - $direction * 0.02}]
            cut 1 $x $tie
            stub m2 $x $tie $rail_y
            cut 2 $x $rail_y 0.2 $via_rail
        }
    }

    set x [expr {$x0 + $pitch / 2.0}]
    set y [dict get $tracks $gate]
    cut 1 $x [dict get $device gate]
    stub m2 $x [dict get $device gate] $y
    cut 2 $x $y 0.2 [expr {[width_of $gate] - 0.1}]
    lappend reach($side,$gate) $x
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Bias legs at the west, where GP, GN and the bias lines enter, and the
# output devices at the east, where OUT leaves.
set nmos_names {MPRS MNR1 MNR2 MFN MNO}
set pmos_names {MNRS MPR1 MPR2 MFP MPO}

# Channel between the rows, the NMOS row's top at y = 0
set lower_nets [channel_nets $nmos_names VSS]
set upper_nets [channel_nets $pmos_names VDD]
set lower_edge [expr {$channel_edge + [stack_height $lower_nets]}]
set upper_edge [expr {$lower_edge + $channel_edge}]
set pmos_edge  [expr {$upper_edge + [stack_height $upper_nets] + $channel_edge}]
set lower      [stack_tracks $lower_nets $lower_edge -1]
set upper      [stack_tracks $upper_nets $upper_edge 1]

# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------

set nmos_row [place_row $nmos_names 0.0]
set pmos_row [place_row $pmos_names $pmos_edge]

set vss_y [expr {[row_extent $nmos_row 1 min] - $rail_gap - $rail_width / 2.0}]
set vdd_y [expr {[row_extent $pmos_row 3 max] + $rail_gap + $rail_width / 2.0}]
set block_east [expr {max([row_extent $nmos_row 2 max], [row_extent $pmos_row 2 max])}]

# The PMOS share one n-well, so the row gap only has to clear the thick-oxide
# spacing.
paint_box nwell 0.0 [row_extent $pmos_row 1 min] [row_extent $pmos_row 2 max] \
    [row_extent $pmos_row 3 max]

foreach device $nmos_row { wire_mos $device $lower lower VSS $vss_y }
foreach device $pmos_row { wire_mos $device $upper upper VDD $vdd_y }

# ---------------------------------------------------------------------------
# OUT stack from TopMetal1 to the upper OUT track
# ---------------------------------------------------------------------------

set stack_x [expr {$block_east + 2.0}]
set out_y   [dict get $upper OUT]
lappend reach(upper,OUT) $stack_x
paint_box m5 [expr {$stack_x - 0.8}] [expr {$out_y - 0.8}] [expr {$stack_x + 0.8}] [expr {$out_y + 0.8}]
paint_box m4 [expr {$stack_x - 0.6}] [expr {$out_y - 0.6}] [expr {$stack_x + 0.6}] [expr {$out_y + 0.6}]
cut 3 $stack_x $out_y 0.9 0.9
cut 4 $stack_x $out_y 0.9 0.9
cut 5 $stack_x $out_y 1.0 1.0

# ---------------------------------------------------------------------------
# Tracks and jumpers between the two halves of the channel
# ---------------------------------------------------------------------------

# Shared nets cross on Metal4 at the lower row's stubs. OUT crosses at every
# output drain, the others at one stub each.
foreach net $lower_nets {
    if {![dict exists $upper $net]} continue
    set points $reach(lower,$net)
    if {$net ne "OUT"} { set points [lrange [lsort -real $points] 0 0] }
    foreach x $points {
        set y1 [dict get $lower $net]
        set y2 [dict get $upper $net]
        cut 3 $x $y1 0.2 [expr {[width_of $net] - 0.1}]
        cut 3 $x $y2 0.2 [expr {[width_of $net] - 0.1}]
        stub m4 $x $y1 $y2
        lappend reach(upper,$net) $x
    }
}

foreach {side tracks} [list lower $lower upper $upper] {
    dict for {net y} $tracks {
        set points [lsort -real $reach($side,$net)]
        set half [expr {[width_of $net] / 2.0}]
        paint_box m3 [expr {[lindex $points 0] - 0.3}] [expr {$y - $half}] \
            [expr {[lindex $points end] + 0.3}] [expr {$y + $half}]
    }
}

# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------

foreach y [list $vss_y $vdd_y] {
    paint_box m3 0.0 [expr {$y - $rail_width / 2.0}] $block_east [expr {$y + $rail_width / 2.0}]
}

# ---------------------------------------------------------------------------
# Miller capacitors
# ---------------------------------------------------------------------------

# MIM.g limits one MIM to 75 um by 75 um, so a larger capacitor is drawn as
# abutted units in parallel, whose bottom plates merge on Metal5. The units
# are drawn from left, then moved east if the right edge falls short of right.
proc place_cap {name left bottom right} {
    global devices cap_limit
    set width   [size_of $devices $name w]
    set length  [size_of $devices $name l]
    set columns [expr {int(ceil($width / $cap_limit))}]
    set rows    [expr {int(ceil($length / $cap_limit))}]
    set unit_w  [expr {double($width) / $columns}]
    set unit_l  [expr {double($length) / $rows}]

    set units {}
    set y $bottom
    for {set row 0} {$row < $rows} {incr row} {
        set x $left
        for {set column 0} {$column < $columns} {incr column} {
            set unit ${name}_${row}_${column}
            box values [micron $x] [micron $y] [micron $x] [micron $y]
            magic::gencell sg13g2::cap_cmim $unit w $unit_w l $unit_l \
                wmax $cap_limit lmax $cap_limit
            lappend units $unit
            lassign [bounds $unit] x1 y1 x2 y2
            set x $x2
        }
        set y $y2
    }

    set push [expr {max(0.0, $right - $x2)}]
    if {$push > 0} {
        foreach unit $units { shift $unit $push 0 }
    }
    set frame [list [expr {$left + $push}] $bottom [expr {$x2 + $push}] $y2]
    paint_box m5 {*}$frame
    return $frame
}

# ---------------------------------------------------------------------------
# Zero resistors
# ---------------------------------------------------------------------------

# The generator already puts Via1 and a Metal2 pad on each end.
proc place_resistor {name left top {model rsil}} {
    global devices
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name w [size_of $devices $name w] \
        l [size_of $devices $name l] bar 0 guard 0
    lassign [bounds $name] x1 y1 x2 y2
    shift $name [expr {$left - $x1}] [expr {$top - $y2}]
    return [list [label_at $name/R1] [label_at $name/R2] [bounds $name]]
}

# Metal2 up to Metal5 at one point, with Metal3 and Metal4 pads
proc riser {x y} {
    paint_box m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint_box m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    cut 2 $x $y
    cut 3 $x $y
    cut 4 $x $y
}

# Upper end to the capacitor's bottom plate, lower end to its port
proc connect_resistor {resistor port plate} {
    lassign $resistor upper lower frame

    lassign $upper x y
    set landing [expr {[lindex $frame 3] + 0.6}]
    stub m2 $x $y $landing
    riser $x $landing
    paint_box m5 [expr {$x - 0.5}] [expr {$landing - 0.1}] [expr {$x + 0.5}] [expr {$plate + 1.0}]

    lassign $lower x y
    set landing [expr {[lindex $frame 1] - 0.6}]
    stub m2 $x $y $landing
    paint_box m3 [expr {$x - 0.3}] [expr {$landing - 0.3}] [expr {$x + 0.3}] [expr {$landing + 0.3}]
    cut 2 $x $landing
    box values [micron $x] [micron $landing] [micron $x] [micron $landing]
    label $port c m3
}

# ---------------------------------------------------------------------------
# Compensation: resistors east of the OUT strap, capacitors above all
# ---------------------------------------------------------------------------

set vdd_top [expr {$vdd_y + $rail_width / 2.0}]
set resistor_length [expr {max([size_of $devices RZ1 l], [size_of $devices RZ2 l])}]
set cap_bottom [expr {max($vdd_top, $vss_y + $resistor_length + 4.0) + 4.0}]
set resistor_top [expr {$cap_bottom - 2.0}]

# Each resistor stands under its own capacitor.
set rz1 [place_resistor RZ1 [expr {$stack_x + $strap_width}] $resistor_top]
set c1  [place_cap C1 0.0 $cap_bottom [expr {[lindex $rz1 2 2] + 2.0}]]
set c2  [place_cap C2 [expr {[lindex $c1 2] + $cap_gap}] $cap_bottom 0.0]
set rz2 [place_resistor RZ2 [expr {[lindex $c2 0] + 2.0}] $resistor_top]

connect_resistor $rz1 FT2 $cap_bottom
connect_resistor $rz2 FB2 $cap_bottom

# ---------------------------------------------------------------------------
# Gate snubbers east of RZ2
# ---------------------------------------------------------------------------

# Resistor ends on the upper GP and GN tracks, run out east on Metal3 past
# the zero resistors, whose bodies they cross.
proc snubber_resistor {name left track net} {
    global upper reach extblock
    set resistor [place_resistor $name $left [expr {$track + 19.0}] rppd]
    lassign $resistor upper_end lower_end bounds
    lassign $bounds x1 y1 x2 y2
    lappend extblock [micron [expr {$x1 - 0.18}]] [micron [expr {$y1 - 0.18}]] \
        [micron [expr {$x2 + 0.18}]] [micron [expr {$y2 + 0.18}]]
    lassign $lower_end x y
    set y_track [dict get $upper $net]
    set half [expr {[width_of $net] / 2.0}]
    set start [lindex [lsort -real $reach(upper,$net)] end]
    paint_box m3 $start [expr {$y_track - $half}] [expr {$x + 0.3}] [expr {$y_track + $half}]
    stub m2 $x $y $y_track
    cut 2 $x $y_track 0.2 [expr {[width_of $net] - 0.1}]
    return $resistor
}

# Upper resistor end to a capacitor's bottom plate on Metal5, by way of y
proc snubber_plate {resistor frame y} {
    lassign [lindex $resistor 0] x top
    set landing [expr {$top + 0.6}]
    stub m2 $x $top $landing
    riser $x $landing
    paint_box m5 [expr {$x - 0.5}] [expr {min($landing, $y) - 0.5}] [expr {$x + 0.5}] [expr {max($landing, $y) + 0.5}]
    paint_box m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {[lindex $frame 0] + 1.0}] [expr {$y + 0.5}]
}

# A capacitor's TopMetal1 plate to a Metal3 rail, through a stack west of
# the capacitor at tap, with a Metal3 spur up from the rail where tap is off it
proc snubber_rail {frame rail_y tap} {
    global plate_inset
    set x [expr {[lindex $frame 0] - 3.0}]
    if {$tap != $rail_y} {
        paint_box m3 [expr {$x - 0.6}] $rail_y [expr {$x + 0.6}] $tap
    }
    paint_box m5 [expr {$x - 0.8}] [expr {$tap - 0.8}] [expr {$x + 0.8}] [expr {$tap + 0.8}]
    paint_box m4 [expr {$x - 0.6}] [expr {$tap - 0.6}] [expr {$x + 0.6}] [expr {$tap + 0.6}]
    cut 3 $x $tap 0.9 0.9
    cut 4 $x $tap 0.9 0.9
    cut 5 $x $tap 1.0 1.0
    paint_box m6 [expr {$x - 1.0}] [expr {$tap - 1.0}] \
        [expr {[lindex $frame 0] + $plate_inset + 3.0}] [expr {$tap + 1.0}]
}

set extblock {}
set snubber_left [expr {[lindex $rz2 2 2] + 4.0}]
set rsn [snubber_resistor RSN $snubber_left [dict get $upper GN] GN]
set rsp [snubber_resistor RSP [expr {$snubber_left + 3.0}] [dict get $upper GP] GP]

# Both capacitors flush with C2's east edge
set snubber_cap_x [expr {$snubber_left + 10.0}]
set csn [place_cap CSN $snubber_cap_x [expr {$vss_y + $rail_width / 2.0 + 1.0}] [lindex $c2 2]]
set csp [place_cap CSP $snubber_cap_x [expr {[lindex $csn 3] + $cap_gap + 1.0}] [lindex $c2 2]]

snubber_plate $rsp $csp [expr {([lindex $csp 1] + [lindex $csp 3]) / 2.0}]
snubber_plate $rsn $csn [expr {[lindex $csn 1] + 4.0}]

# The rails run east under the snubber capacitors.
set snubber_east [lindex $csp 2]
foreach y [list $vss_y $vdd_y] {
    paint_box m3 $block_east [expr {$y - $rail_width / 2.0}] $snubber_east [expr {$y + $rail_width / 2.0}]
}
snubber_rail $csp $vdd_y [expr {[lindex $csp 3] - 4.0}]
snubber_rail $csn $vss_y [expr {[lindex $csn 1] + 16.0}]

# The TopMetal1 plates of both capacitors are one OUT plate.
paint_box m6 [expr {[lindex $c1 0] + $plate_inset}] [expr {[lindex $c1 1] + $plate_inset}] \
    [expr {[lindex $c2 2] - $plate_inset}] [expr {[lindex $c2 3] - $plate_inset}]
paint_box m6 [expr {$stack_x - $strap_width / 2.0}] [expr {$out_y - $strap_width / 2.0}] \
    [expr {$stack_x + $strap_width / 2.0}] [expr {$cap_bottom + $plate_inset + $strap_width}]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

proc port_label {name x y layer} {
    box values [micron $x] [micron $y] [micron $x] [micron $y]
    label $name c $layer
}

port_label VSS 1.0 $vss_y m3
port_label VDD 1.0 $vdd_y m3
port_label OUT $stack_x $out_y m3
foreach net {GP GN VABP VABN VBN VBP} {
    if {[dict exists $lower $net]} {
        set x [lindex [lsort -real $reach(lower,$net)] 0]
        port_label $net $x [dict get $lower $net] m3
    } else {
        set x [lindex [lsort -real $reach(upper,$net)] 0]
        port_label $net $x [dict get $upper $net] m3
    }
}

# Magic writes no EXTBlock over rppd, so the top cell carries it as a mask
# hint for the kit's LVS.
property MASKHINTS_EXTBLOCK $extblock

select top cell
foreach name {VDD VSS GP GN FT2 FB2 OUT VBP VBN VABP VABN} {
    box values -1000um -1000um -1000um -1000um
    findlabel $name
    port make
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/davit_output.gds
quit -noprompt
