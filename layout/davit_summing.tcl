# ---------------------------------------------------------------------------
# davit_summing.tcl    Folded-cascode summing stage, drawn
# ---------------------------------------------------------------------------

source layout/netlist.tcl
set devices [read_leaf davit_summing]

drc off
units microns
load davit_summing

# ---------------------------------------------------------------------------
# Rules of the floorplan
# ---------------------------------------------------------------------------

set unit_gap    1.2     ;# between device cells of one row
set strap_pitch 2.0     ;# Metal3 straps over a device
set strap_half  0.4
set riser_half  0.3     ;# Metal4 risers between rows
set ring_space  1.2     ;# device cell to guard ring centreline
set row_space   3.0     ;# channel between rows inside one ring
set rail_half   1.0
set edge_space  3.0

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Metal pads and vias from metal LOW up to metal HIGH, centred on x y
proc stack {x y low high} {
    set metals {{} m1 m2 m3 m4 m5}
    set vias   {{} via1 via2 via3 via4}
    for {set level $low} {$level <= $high} {incr level} {
        paint_box [lindex $metals $level] [expr {$x - 0.25}] [expr {$y - 0.25}] \
            [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    for {set level $low} {$level < $high} {incr level} {
        paint_box [lindex $vias $level] [expr {$x - 0.1}] [expr {$y - 0.1}] \
            [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Metal4 riser from one Metal3 strap to another, with via3 at both ends and
# on each strap in through. Every riser is kept for the spacing check.
set risers {}
proc riser {x y1 y2 {through {}}} {
    global riser_half strap_half risers
    set low  [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    paint_box m4 [expr {$x - $riser_half}] [expr {$low - $strap_half}] \
        [expr {$x + $riser_half}] [expr {$high + $strap_half}]
    foreach y [concat [list $y1 $y2] $through] {
        paint_box via3 [expr {$x - $riser_half}] [expr {$y - 0.2}] \
            [expr {$x + $riser_half}] [expr {$y + 0.2}]
    }
    lappend risers [list $x [expr {$low - $strap_half}] [expr {$high + $strap_half}]]
}

proc strap {x1 x2 y} {
    global strap_half
    paint_box m3 $x1 [expr {$y - $strap_half}] $x2 [expr {$y + $strap_half}]
}

# Via2 from the Metal2 stripes of one net of a device onto a strap at y
proc tap_stripes {device net y} {
    global strap_half
    foreach x [dict get $device stripes] stripe_net [dict get $device nets] {
        if {$stripe_net ne $net} continue
        paint_box via2 [expr {$x - 0.1}] [expr {$y - $strap_half}] \
            [expr {$x + 0.1}] [expr {$y + $strap_half}]
    }
    set top [expr {[dict get $device mid] + [dict get $device w] / 2.0 - 0.3}]
    set bottom [expr {[dict get $device mid] - [dict get $device w] / 2.0 + 0.3}]
    if {$y + $strap_half > $top || $y - $strap_half < $bottom} {
        error "strap at $y does not fit on [dict get $device name]"
    }
}

# ---------------------------------------------------------------------------
# Device placement
# ---------------------------------------------------------------------------

# A probe of each generator setting gives the offsets of stripes, gate strip
# and diffusion centre from the lower-left corner of the cell.
set probes [dict create]
proc probe {model w l nf} {
    global probes
    set key "$model $w $l $nf"
    if {[dict exists $probes $key]} { return [dict get $probes $key] }
    box values -2000 -2000 -2000 -2000
    magic::gencell sg13g2::$model probe w $w l $l nf $nf guard 0 \
        conn_gates 1 viagate 0 botc 0
    select cell probe
    lassign [box values] left bottom right top
    foreach label {D0 S1 G} {
        box values 0 0 0 0
        findlabel probe/$label
        lassign [box values] x y
        if {$x == 0 && $y == 0} { error "probe $key has no label $label" }
        set at($label) [list [expr {$x - $left}] [expr {$y - $bottom}]]
    }
    select cell probe
    delete
    set offsets [dict create width [expr {$right - $left}] \
        height [expr {$top - $bottom}] \
        first [lindex $at(D0) 0] pitch [expr {[lindex $at(S1) 0] - [lindex $at(D0) 0]}] \
        mid [lindex $at(D0) 1] gate [lindex $at(G) 1]]
    dict set probes $key $offsets
    return $offsets
}

# Places a MOS cell with its left edge at x and its diffusion centred on
# mid. Stripe nets run source, drain, source from the left.
proc place_mos {name model w l nf x mid source drain} {
    set offsets [probe $model $w $l $nf]
    set x [snap $x]
    set bottom [snap [expr {$mid - [dict get $offsets mid]}]]
    set mid [expr {$bottom + [dict get $offsets mid]}]
    box values $x $bottom $x $bottom
    magic::gencell sg13g2::$model $name w $w l $l nf $nf guard 0 \
        conn_gates 1 viagate 0 botc 0
    set stripes {}
    set nets {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend stripes [expr {$x + [dict get $offsets first] + $index * [dict get $offsets pitch]}]
        lappend nets [expr {$index % 2 ? $drain : $source}]
    }
    return [dict create name $name w $w nf $nf left $x \
        right [expr {$x + [dict get $offsets width]}] \
        bottom $bottom top [expr {$bottom + [dict get $offsets height]}] \
        mid $mid gate [expr {$bottom + [dict get $offsets gate]}] \
        stripes $stripes nets $nets]
}

proc mos_width {model w l nf} {
    return [dict get [probe $model $w $l $nf] width]
}

# Generator arguments of a netlisted MOS: model, finger width, length, fingers
proc generator_sizes {name} {
    global devices
    set fingers [expr {int([size_of $devices $name ng])}]
    set width [expr {[size_of $devices $name w] / $fingers}]
    return [list [dict get $devices $name model] [snap $width] \
        [size_of $devices $name l] $fingers]
}

proc net_of {name terminal} {
    global devices
    return [lindex [dict get $devices $name nets] [lsearch {d g s b} $terminal]]
}

# Fingers of a matched-pair unit: the largest divisor of the finger count up
# to six that gives each device an even number of units, so that the two rows
# of the pair hold the same number of units of each device.
proc unit_fingers {fingers} {
    for {set unit 6} {$unit >= 1} {incr unit -1} {
        if {$fingers % $unit == 0 && ($fingers / $unit) % 2 == 0} { return $unit }
    }
    error "$fingers fingers do not split into an even number of units a device"
}

# Order of one row of a pair drawn over two rows, count units of each device
# a row. An even count gives ABBA over BAAB, an odd count ABAB over BABA;
# both put the two centroids on one point.
proc crossed_order {first second count row} {
    if {$row} { lassign [list $second $first] first second }
    set order {}
    for {set index 0} {$index < 2 * $count} {incr index} {
        if {$count % 2} {
            set takes_first [expr {$index % 2 == 0}]
        } else {
            set takes_first [expr {$index % 4 == 0 || $index % 4 == 3}]
        }
        lappend order [expr {$takes_first ? $first : $second}]
    }
    return $order
}

# Bottoms of the two rows of a matched pair and the top of the upper one
proc pair_rows {probe bottom} {
    global row_space
    set lower [snap $bottom]
    set upper [snap [expr {$lower + [dict get $probe height] + $row_space}]]
    return [list $lower $upper [expr {$upper + [dict get $probe height]}]]
}

# One row of a matched pair: dummies at both ends, the units in crossed order,
# centred on x = 0. Returns the device dicts left to right.
proc matched_row {first second row bottom} {
    global unit_gap
    lassign [generator_sizes $first] model w l fingers
    if {[generator_sizes $second] ne [list $model $w $l $fingers]} {
        error "$first and $second differ, and a pair must be drawn from equal units"
    }
    set unit [unit_fingers $fingers]
    set mid [expr {$bottom + [dict get [probe $model $w $l $unit] mid]}]
    set count [expr {$fingers / $unit / 2}]
    set order [concat dummy [crossed_order $first $second $count $row] dummy]
    set total [expr {([llength $order] - 1) * $unit_gap}]
    foreach entry $order {
        set nf [expr {$entry eq "dummy" ? 2 : $unit}]
        set total [expr {$total + [mos_width $model $w $l $nf]}]
    }
    set x [expr {-$total / 2.0}]
    set cells {}
    set index 0
    foreach entry $order {
        incr index
        if {$entry eq "dummy"} {
            # Two fingers of the unit's width and length give the end units
            # the same poly and diffusion surroundings as the inner ones.
            set bulk [net_of $first b]
            set cell [place_mos ${first}_dummy_r${row}_$index $model $w $l 2 $x $mid $bulk $bulk]
        } else {
            set cell [place_mos ${entry}_r${row}_$index $model $w $l $unit $x $mid \
                [net_of $entry s] [net_of $entry d]]
        }
        dict set cell role $entry
        lappend cells $cell
        set x [expr {[dict get $cell right] + $unit_gap}]
    }
    return $cells
}

# Gate strips of the units joined on Metal1, tapped up to Metal3 in the gap
# nearest to x
proc join_gates {row x} {
    set units [lrange $row 1 end-1]
    set gate [dict get [lindex $units 0] gate]
    paint_box m1 [lindex [dict get [lindex $units 0] stripes] 0] [expr {$gate - 0.08}] \
        [lindex [dict get [lindex $units end] stripes] end] [expr {$gate + 0.08}]
    set best {}
    foreach left [lrange $units 0 end-1] right [lrange $units 1 end] {
        set gap [expr {([dict get $left right] + [dict get $right left]) / 2.0}]
        if {$best eq {} || abs($gap - $x) < abs($best - $x)} { set best $gap }
    }
    stack $best $gate 1 3
    return [list $best $gate]
}

# Dummy stripes and gate joined on Metal1 and run out to the guard ring at x
proc tie_dummy {dummy ring_x} {
    set gate [dict get $dummy gate]
    foreach stripe [dict get $dummy stripes] {
        paint_box m1 [expr {$stripe - 0.15}] [expr {$gate - 0.4}] \
            [expr {$stripe + 0.15}] [expr {$gate + 0.08}]
    }
    set stripes [dict get $dummy stripes]
    paint_box m1 [expr {min($ring_x, [lindex $stripes 0])}] [expr {$gate - 0.15}] \
        [expr {max($ring_x, [lindex $stripes end])}] [expr {$gate + 0.15}]
}

# Single device gate strip run out sideways by one pitch and tapped to Metal3
proc gate_tap {device side} {
    set gate [dict get $device gate]
    set stripes [dict get $device stripes]
    if {$side eq "left"} {
        set end [lindex $stripes 0]
        set x [expr {$end - 1.0}]
    } else {
        set end [lindex $stripes end]
        set x [expr {$end + 1.0}]
    }
    paint_box m1 [expr {min($x, $end)}] [expr {$gate - 0.08}] \
        [expr {max($x, $end)}] [expr {$gate + 0.08}]
    stack $x $gate 1 3
    return [list $x $gate]
}

proc centre {device} {
    return [expr {([dict get $device left] + [dict get $device right]) / 2.0}]
}

proc first_stripe {device} { return [lindex [dict get $device stripes] 0] }
proc last_stripe {device} { return [lindex [dict get $device stripes] end] }

# ---------------------------------------------------------------------------
# Resistor rows
# ---------------------------------------------------------------------------

set extblock {}

# Dummy, first, second, dummy, abutted and centred on x = 0, bottom at y
proc resistor_row {first second y} {
    global devices extblock
    set w [size_of $devices $first w]
    set l [size_of $devices $first l]
    set row {}
    set x 0
    foreach name [list ${first}_dummy $first $second ${second}_dummy] {
        box values [snap $x] [snap $y] [snap $x] [snap $y]
        magic::gencell sg13g2::rppd $name w $w l $l bar 0
        select cell $name
        lassign [box values] left bottom right top
        box values 0 0 0 0
        findlabel $name/R1
        lassign [box values] top_x top_y
        box values 0 0 0 0
        findlabel $name/R2
        lassign [box values] bottom_x bottom_y
        box values 0 0 0 0
        findlabel $name/B
        lassign [box values] ring_x ring_y
        set ring_offset [expr {$bottom_y - $ring_y - 0.15 + $w / 2.0}]
        lappend row [dict create name $name x $top_x upper $top_y lower $bottom_y w $w \
            ring_bottom $ring_y ring_top [expr {$top_y + $bottom_y - $ring_y}] \
            ring_left [expr {$top_x - $ring_offset}] ring_right [expr {$top_x + $ring_offset}]]
        set x [expr {$x + $right - $left}]
    }

    # Cells were placed from x = 0, so shift them to centre the row
    set shift [expr {-$x / 2.0}]
    set moved {}
    foreach resistor $row {
        select cell [dict get $resistor name]
        move e [snap $shift]
        foreach key {ring_left ring_right x} {
            dict set resistor $key [expr {[dict get $resistor $key] + $shift}]
        }
        lappend extblock [snap [expr {[dict get $resistor x] - $w / 2.0 - 0.18}]] \
            [snap [expr {[dict get $resistor lower] - 0.15 - 0.18}]] \
            [snap [expr {[dict get $resistor x] + $w / 2.0 + 0.18}]] \
            [snap [expr {[dict get $resistor upper] + 0.15 + 0.18}]]
        lappend moved $resistor
    }
    return $moved
}

# Terminal bar of a resistor reached on Metal3; which is upper or lower
proc resistor_pad {resistor which} {
    global strap_half
    set x [dict get $resistor x]
    set y [expr {[dict get $resistor $which] - 0.04}]
    set half [expr {[dict get $resistor w] / 2.0 - 0.3}]
    paint_box via2 [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$y + 0.1}]
    paint_box m3 [expr {$x - $half - 0.1}] [expr {$y - $strap_half}] \
        [expr {$x + $half + 0.1}] [expr {$y + $strap_half}]
    return $y
}

# Both terminal bars of a dummy joined on Metal1 to its own ring (VSS)
proc tie_dummy_resistor {resistor side} {
    set half [expr {[dict get $resistor w] / 2.0 - 0.1}]
    set x [dict get $resistor x]
    set ring [dict get $resistor ring_$side]
    foreach which {upper lower} {
        set y [expr {[dict get $resistor $which] - 0.04}]
        paint_box m1 [expr {min($ring, $x - $half)}] [expr {$y - 0.14}] \
            [expr {max($ring, $x + $half)}] [expr {$y + 0.14}]
    }
}

proc pin {name x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c m3
    port make
}

# ---------------------------------------------------------------------------
# Lower resistors and lower mirror
# ---------------------------------------------------------------------------

set vss_y $rail_half
set lower_resistors [resistor_row R1 R2 [expr {2 * $rail_half + 2.0}]]
set lower_top [dict get [lindex $lower_resistors 0] ring_top]

set nring_bottom [expr {$lower_top + 2.0}]
lassign [generator_sizes MM1] model w l fingers
set mirror_probe [probe $model $w $l [unit_fingers $fingers]]
lassign [pair_rows $mirror_probe [expr {$nring_bottom + $ring_space}]] bottom upper_bottom mirror_top
set mirror [list [matched_row MM1 MM2 0 $bottom] [matched_row MM1 MM2 1 $upper_bottom]]
set mirror_channel [expr {$upper_bottom - $row_space / 2.0}]

# ---------------------------------------------------------------------------
# Lower cascodes and replica NMOS
# ---------------------------------------------------------------------------

# MD1 and MD2 mirror each other about x = 0; MFN and MNX sit left of MD1
set centre_gap 2.0
set lower_names {MNX MFN MD1 MD2}
set reach 0
foreach name $lower_names {
    set offsets [probe {*}[generator_sizes $name]]
    set reach [expr {max($reach, [dict get $offsets mid])}]
}
set lower_mid [expr {$mirror_top + $row_space + $reach}]

proc width_of {name} { return [mos_width {*}[generator_sizes $name]] }
proc place {name x mid} {
    return [place_mos $name {*}[generator_sizes $name] $x $mid [net_of $name s] [net_of $name d]]
}

set md1 [place MD1 [expr {-$centre_gap / 2.0 - [width_of MD1]}] $lower_mid]
set md2 [place MD2 [expr {$centre_gap / 2.0}] $lower_mid]
set mfn [place MFN [expr {[dict get $md1 left] - $unit_gap - [width_of MFN]}] $lower_mid]
set mnx [place MNX [expr {[dict get $mfn left] - $centre_gap - [width_of MNX]}] $lower_mid]
set lower_top 0
foreach device [list $mnx $mfn $md1 $md2] {
    set lower_top [expr {max($lower_top, [dict get $device top])}]
}
set nring_top [expr {$lower_top + $ring_space}]

# ---------------------------------------------------------------------------
# Upper cascodes and replica PMOS
# ---------------------------------------------------------------------------

set pring_bottom [expr {$nring_top + 4.0}]
set reach 0
foreach name {MFP MC1 MC2} {
    set offsets [probe {*}[generator_sizes $name]]
    set reach [expr {max($reach, [dict get $offsets mid])}]
}
set upper_mid [expr {$pring_bottom + $ring_space + $reach}]
set mc1 [place MC1 [expr {-$centre_gap / 2.0 - [width_of MC1]}] $upper_mid]
set mc2 [place MC2 [expr {$centre_gap / 2.0}] $upper_mid]
set mfp [place MFP [expr {[dict get $mc1 left] - $unit_gap - [width_of MFP]}] $upper_mid]
set upper_top 0
foreach device [list $mfp $mc1 $mc2] {
    set upper_top [expr {max($upper_top, [dict get $device top])}]
}

# ---------------------------------------------------------------------------
# Upper sources and upper resistors
# ---------------------------------------------------------------------------

lassign [generator_sizes MS1] model w l fingers
set source_probe [probe $model $w $l [unit_fingers $fingers]]
lassign [pair_rows $source_probe [expr {$upper_top + $row_space}]] bottom upper_bottom source_top
set sources [list [matched_row MS1 MS2 0 $bottom] [matched_row MS1 MS2 1 $upper_bottom]]
set source_channel [expr {$upper_bottom - $row_space / 2.0}]
set pring_top [expr {$source_top + $ring_space}]

set upper_resistors [resistor_row RS1 RS2 [expr {$pring_top + 3.0}]]
set upper_resistor_top [dict get [lindex $upper_resistors 0] ring_top]
set vdd_y [expr {$upper_resistor_top + 2.0 + $rail_half}]

# ---------------------------------------------------------------------------
# Rings and block edges
# ---------------------------------------------------------------------------

proc extent {cells} {
    set left 0
    set right 0
    foreach cell $cells {
        set left [expr {min($left, [dict get $cell left])}]
        set right [expr {max($right, [dict get $cell right])}]
    }
    return [list $left $right]
}

lassign [extent [concat {*}$mirror [list $mnx $mfn $md1 $md2]]] left right
set nring_left [expr {$left - $ring_space}]
set nring_right [expr {$right + $ring_space}]
lassign [extent [concat {*}$sources [list $mfp $mc1 $mc2]]] left right
set pring_left [expr {$left - $ring_space}]
set pring_right [expr {$right + $ring_space}]
set edge_left [expr {min($nring_left, $pring_left) - 0.77 - $edge_space}]
set edge_right [expr {max($nring_right, $pring_right) + 0.77 + $edge_space}]

# The kit's rings are 0.3 um of diffusion, which leaves their thick-oxide
# marker under TGO.f (0.86 um), so each side is widened inwards to 0.4 um
# (outwards would cut the n-well's enclosure of its tie, NW.e1).
proc widen_ring {type x1 y1 x2 y2} {
    paint_box $type [expr {$x1 + 0.1}] $y1 [expr {$x1 + 0.25}] $y2
    paint_box $type [expr {$x2 - 0.25}] $y1 [expr {$x2 - 0.1}] $y2
    paint_box $type $x1 [expr {$y1 + 0.1}] $x2 [expr {$y1 + 0.25}]
    paint_box $type $x1 [expr {$y2 - 0.25}] $x2 [expr {$y2 - 0.1}]
}

# A tie across a ring between the two rows of a pair, drawn as the kit draws
# a ring side and 0.4 um wide as widen_ring leaves the sides. It keeps the
# inner rows within the 20 um of LU.b and holds the pair's bulk the same on
# both rows.
proc ring_tie {contact diffusion x1 x2 y} {
    paint_box m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    paint_box $contact [expr {$x1 + 0.5}] [expr {$y - 0.08}] [expr {$x2 - 0.5}] [expr {$y + 0.08}]
    paint_box $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

box values [snap $nring_left] [snap $nring_bottom] [snap $nring_right] [snap $nring_top]
sg13g2::hvsubconn_guard_draw
widen_ring hvpsd $nring_left $nring_bottom $nring_right $nring_top
ring_tie hvpsc hvpsd $nring_left $nring_right $mirror_channel
box values [snap $pring_left] [snap $pring_bottom] [snap $pring_right] [snap $pring_top]
sg13g2::hvnwell_draw
widen_ring hvnsd $pring_left $pring_bottom $pring_right $pring_top
ring_tie hvnsc hvnsd $pring_left $pring_right $source_channel

# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------

paint_box m3 $edge_left [expr {$vss_y - $rail_half}] $edge_right [expr {$vss_y + $rail_half}]
paint_box m3 $edge_left [expr {$vdd_y - $rail_half}] $edge_right [expr {$vdd_y + $rail_half}]
pin VSS $edge_left [expr {$vss_y - $rail_half}] [expr {$edge_left + 2}] [expr {$vss_y + $rail_half}]
pin VDD $edge_left [expr {$vdd_y - $rail_half}] [expr {$edge_left + 2}] [expr {$vdd_y + $rail_half}]

# Lower resistor row: terminals and rings to VSS
foreach resistor $lower_resistors side {left - - right} {
    set x [dict get $resistor x]
    set ring_y [dict get $resistor ring_bottom]
    stack $x $ring_y 1 3
    if {$side ne "-"} {
        tie_dummy_resistor $resistor $side
        paint_box m3 [expr {$x - 0.25}] $vss_y [expr {$x + 0.25}] $ring_y
        # Lower ring joined to the mirror's ring above
        paint_box m1 [expr {$x - 0.5}] [dict get $resistor ring_top] \
            [expr {$x + 0.5}] $nring_bottom
    } else {
        set pad [resistor_pad $resistor lower]
        paint_box m3 [expr {$x - 1.0}] $vss_y [expr {$x + 1.0}] $pad
    }
}

# Upper resistor row: terminals to VDD, rings and dummies to VSS
set vss_trunk_left [expr {$edge_left + 1.5}]
set vss_trunk_right [expr {$edge_right - 1.5}]
foreach resistor $upper_resistors side {left - - right} {
    set x [dict get $resistor x]
    if {$side ne "-"} {
        tie_dummy_resistor $resistor $side
    } else {
        set pad [resistor_pad $resistor upper]
        paint_box m3 [expr {$x - 1.0}] $pad [expr {$x + 1.0}] $vdd_y
    }
}
set resistor_mid [expr {([dict get [lindex $upper_resistors 0] ring_bottom] + $upper_resistor_top) / 2.0}]
foreach resistor [list [lindex $upper_resistors 0] [lindex $upper_resistors end]] \
        trunk [list $vss_trunk_left $vss_trunk_right] side {left right} {
    set ring_x [dict get $resistor ring_$side]
    stack $ring_x $resistor_mid 1 3
    paint_box m3 [expr {min($ring_x, $trunk)}] [expr {$resistor_mid - 0.4}] \
        [expr {max($ring_x, $trunk)}] [expr {$resistor_mid + 0.4}]
    riser $trunk $vss_y $resistor_mid
}

# N-well ring to VDD, clear of the upper resistor row
foreach x [list [expr {$pring_left + 3.0}] [expr {$pring_right - 3.0}]] {
    stack $x $pring_top 1 3
    riser $x $pring_top $vdd_y
}

# Four straps across the units of a matched row, from the top down, each
# tapped on its net's stripes; the nets in pins are labelled at the left end.
proc strap_row {units mid nets pins} {
    global strap_pitch
    set left [expr {[first_stripe [lindex $units 0]] - 0.3}]
    set right [expr {[last_stripe [lindex $units end]] + 0.3}]
    set level 1.5
    set heights {}
    foreach net $nets {
        set y [expr {$mid + $level * $strap_pitch}]
        dict set heights $net $y
        strap $left $right $y
        foreach unit $units { tap_stripes $unit $net $y }
        set level [expr {$level - 1.0}]
    }
    foreach net $pins {
        set y [dict get $heights $net]
        pin $net $left [expr {$y - 0.4}] [expr {$left + 1}] [expr {$y + 0.4}]
    }
    return $heights
}

# Straps over both rows of a crossed pair, the pins on the lower row only, and
# the dummies at the row ends tied to the ring
proc strap_rows {rows nets pins ring_left ring_right} {
    set straps {}
    foreach row $rows row_pins [list $pins {}] {
        lappend straps [strap_row [lrange $row 1 end-1] [dict get [lindex $row 1] mid] $nets $row_pins]
        tie_dummy [lindex $row 0] $ring_left
        tie_dummy [lindex $row end] $ring_right
    }
    return $straps
}

# ---------------------------------------------------------------------------
# Upper sources: straps, gates, dummies
# ---------------------------------------------------------------------------

lassign [strap_rows $sources {T1 T2 FT1 FT2} {FT1 FT2} $pring_left $pring_right] lower_straps upper_straps

lassign [join_gates [lindex $sources 0] 0] x lower_gate
lassign [join_gates [lindex $sources 1] 0] x gate
riser $x $lower_gate $gate
paint_box m3 $edge_left [expr {$gate - 0.25}] $x [expr {$gate + 0.25}]
pin VBS $edge_left [expr {$gate - 0.25}] [expr {$edge_left + 1}] [expr {$gate + 0.25}]

# The T risers stand 3 um outward on the resistor pads, clear of the FT
# risers over the cascodes' centres.
foreach resistor [lrange $upper_resistors 1 2] net {T1 T2} side {-1 1} {
    set pad [resistor_pad $resistor lower]
    riser [expr {[dict get $resistor x] + 3.0 * $side}] $pad \
        [dict get $lower_straps $net] [dict get $upper_straps $net]
}

# ---------------------------------------------------------------------------
# Upper cascodes and replica PMOS
# ---------------------------------------------------------------------------

# FT1 lands on the upper strap and FT2 on the lower one, so that both summing
# node routes have the same length.
set upper_high [expr {$upper_mid + $strap_pitch / 2.0}]
set upper_low [expr {$upper_mid - $strap_pitch / 2.0}]
set z1_x [expr {([dict get $mnx right] + [dict get $mfn left]) / 2.0}]
set x1_x [centre $mfn]
if {$z1_x > [last_stripe $mfp] - 0.6 || $x1_x < [first_stripe $mfp]} {
    error "replica PMOS does not overlap the replica NMOS"
}

strap [expr {min([first_stripe $mfp], $z1_x) - 0.3}] [expr {[last_stripe $mfp] + 0.3}] $upper_high
tap_stripes $mfp Z1 $upper_high
strap [expr {[first_stripe $mfp] - 0.3}] [expr {[last_stripe $mc1] + 0.3}] $upper_low
tap_stripes $mfp X1 $upper_low
tap_stripes $mc1 X1 $upper_low
strap [expr {[first_stripe $mc1] - 0.3}] [expr {[last_stripe $mc1] + 0.3}] $upper_high
tap_stripes $mc1 FT1 $upper_high
strap [expr {[first_stripe $mc2] - 0.3}] [expr {[last_stripe $mc2] + 0.3}] $upper_low
tap_stripes $mc2 FT2 $upper_low
strap [expr {[first_stripe $mc2] - 0.3}] $edge_right $upper_high
tap_stripes $mc2 GP $upper_high
pin GP [expr {$edge_right - 1}] [expr {$upper_high - 0.4}] $edge_right [expr {$upper_high + 0.4}]

riser [centre $mc1] [dict get $upper_straps FT1] $upper_high [dict get $lower_straps FT1]
riser [centre $mc2] [dict get $upper_straps FT2] $upper_low [dict get $lower_straps FT2]

set gate [dict get $mc1 gate]
paint_box m1 [last_stripe $mc1] [expr {$gate - 0.08}] [first_stripe $mc2] [expr {$gate + 0.08}]
stack 0 $gate 1 3
paint_box m3 0 [expr {$gate - 0.25}] $edge_right [expr {$gate + 0.25}]
pin VCP [expr {$edge_right - 1}] [expr {$gate - 0.25}] $edge_right [expr {$gate + 0.25}]

lassign [gate_tap $mfp left] x gate
paint_box m3 $edge_left [expr {$gate - 0.25}] $x [expr {$gate + 0.25}]
pin VABP $edge_left [expr {$gate - 0.25}] [expr {$edge_left + 1}] [expr {$gate + 0.25}]

# ---------------------------------------------------------------------------
# Lower cascodes and replica NMOS
# ---------------------------------------------------------------------------

set lower_high [expr {$lower_mid + $strap_pitch / 2.0}]
set lower_low [expr {$lower_mid - $strap_pitch / 2.0}]

strap [expr {[first_stripe $mnx] - 0.3}] [expr {[last_stripe $md1] + 0.3}] $lower_low
foreach device [list $mnx $mfn $md1] { tap_stripes $device Y1 $lower_low }
strap [expr {[first_stripe $mnx] - 0.3}] [expr {$z1_x + $riser_half}] $lower_high
tap_stripes $mnx Z1 $lower_high
strap [expr {[first_stripe $mfn] - 0.3}] [expr {[last_stripe $mfn] + 0.3}] $lower_high
tap_stripes $mfn X1 $lower_high
strap [expr {[first_stripe $md1] - 0.3}] [expr {[last_stripe $md1] + 0.3}] $lower_high
tap_stripes $md1 FB1 $lower_high
strap [expr {[first_stripe $md2] - 0.3}] [expr {[last_stripe $md2] + 0.3}] $lower_low
tap_stripes $md2 FB2 $lower_low
strap [expr {[first_stripe $md2] - 0.3}] $edge_right $lower_high
tap_stripes $md2 GN $lower_high
pin GN [expr {$edge_right - 1}] [expr {$lower_high - 0.4}] $edge_right [expr {$lower_high + 0.4}]

# Replica NMOS gates (Z1) joined across the gap that carries the Z1 riser
set gate [dict get $mnx gate]
set other [dict get $mfn gate]
paint_box m1 [last_stripe $mnx] [expr {$gate - 0.08}] $z1_x [expr {$gate + 0.08}]
paint_box m1 $z1_x [expr {$other - 0.08}] [first_stripe $mfn] [expr {$other + 0.08}]
paint_box m1 [expr {$z1_x - 0.25}] [expr {min($gate, $other) - 0.08}] \
    [expr {$z1_x + 0.25}] [expr {max($gate, $other) + 0.08}]
stack $z1_x $gate 1 3
riser $z1_x $upper_high $gate
riser $z1_x $gate $lower_high
riser $x1_x $upper_low $lower_high

set gate [dict get $md1 gate]
paint_box m1 [last_stripe $md1] [expr {$gate - 0.08}] [first_stripe $md2] [expr {$gate + 0.08}]
stack 0 $gate 1 3
paint_box m3 0 [expr {$gate - 0.25}] $edge_right [expr {$gate + 0.25}]
pin VCN [expr {$edge_right - 1}] [expr {$gate - 0.25}] $edge_right [expr {$gate + 0.25}]

# ---------------------------------------------------------------------------
# Lower mirror: straps, gates, dummies
# ---------------------------------------------------------------------------

lassign [strap_rows $mirror {FB1 FB2 S1 S2} {FB1 FB2} $nring_left $nring_right] lower_straps upper_straps

# FB1 leaves the upper strap for MD1's upper strap, FB2 the lower for the
# lower, as for FT1 and FT2.
riser [centre $md1] $lower_high [dict get $lower_straps FB1] [dict get $upper_straps FB1]
riser [centre $md2] $lower_low [dict get $lower_straps FB2] [dict get $upper_straps FB2]

foreach resistor [lrange $lower_resistors 1 2] net {S1 S2} {
    set pad [resistor_pad $resistor upper]
    riser [dict get $resistor x] $pad [dict get $upper_straps $net] [dict get $lower_straps $net]
}

# Gates tapped at the rows' centre gap. The Y1 strap above ends short of the
# centre, so the tap runs along the upper gate line to below MFN.
lassign [join_gates [lindex $mirror 0] 0] x lower_gate
lassign [join_gates [lindex $mirror 1] 0] x gate
riser $x $lower_gate $gate
paint_box m3 [expr {min($x, $x1_x) - 0.25}] [expr {$gate - 0.25}] \
    [expr {max($x, $x1_x) + 0.25}] [expr {$gate + 0.25}]
riser $x1_x $gate $lower_low

# ---------------------------------------------------------------------------
# Unused bias inputs, kept as pins for the level above
# ---------------------------------------------------------------------------

set channel [expr {($nring_top + $pring_bottom) / 2.0}]
foreach net {VBN VABN} offset {-1.0 1.0} {
    set y [expr {$channel + $offset}]
    paint_box m3 $edge_left [expr {$y - 0.25}] [expr {$edge_left + 2.0}] [expr {$y + 0.25}]
    pin $net $edge_left [expr {$y - 0.25}] [expr {$edge_left + 1}] [expr {$y + 0.25}]
}

# ---------------------------------------------------------------------------
# Metal4 spacing of the risers
# ---------------------------------------------------------------------------

for {set first 0} {$first < [llength $risers]} {incr first} {
    lassign [lindex $risers $first] x low high
    foreach other [lrange $risers [expr {$first + 1}] end] {
        lassign $other other_x other_low other_high
        if {$other_low > $high || $other_high < $low} continue
        # Risers on one line join end to end into one wire.
        set apart [expr {abs($other_x - $x)}]
        if {$apart > 0.001 && $apart < 2 * $riser_half + 0.4} {
            error "Metal4 risers at x = $x and x = $other_x are too close"
        }
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

# Magic writes no EXTBlock over rppd, so the kit's LVS would not see the
# resistors; the top cell carries it as a mask hint instead.
property MASKHINTS_EXTBLOCK $extblock

select top cell
file mkdir build/layout
gds write build/layout/davit_summing.gds
quit -noprompt
