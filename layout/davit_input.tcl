# ---------------------------------------------------------------------------
# davit_input.tcl    Drawn input pairs and tails of Davit-rail
# ---------------------------------------------------------------------------

source layout/netlist.tcl
set devices [read_leaf davit_input]

drc off
load davit_input
box 0 0 0 0

# ---------------------------------------------------------------------------
# Drawing steps
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A horizontal Metal3 track of one net across a row
proc track {x1 x2 y} {
    rect m3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# A vertical Metal4 line, joined by via3 to the Metal3 tracks at ys
proc riser {x y1 y2 ys} {
    rect m4 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    foreach y $ys {
        rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# One device unit with its own tie ring. The ring's centre line runs from
# (x, y) to (x + width, y + height), so units placed at that pitch share
# their ring edges. The bottom gate pads stay: without them the generator
# leaves the gate ends too close to the ring's implant (pSD.j).
proc unit {name model w l nf x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$model $name w $w l $l nf $nf guard 1
    set pitch [expr {$l + 0.38}]
    set width [expr {1.02 + $nf * $pitch}]
    set height [expr {$w + 1.18}]
    select cell $name
    set drawn [box values]
    set inset [expr {$model eq "sg13_hv_pmos" ? 0.77 : 0.46}]
    foreach size [list $width $height] low {0 1} high {2 3} {
        set got [expr {[lindex $drawn $high] - [lindex $drawn $low] - 2 * $inset}]
        if {abs($got - $size) > 0.01} {
            error "$name measures $got um where $size was expected: the generator changed"
        }
    }
    select clear
    return [dict create x $x y $y w $w l $l nf $nf pitch $pitch width $width height $height]
}

proc stripe_x {unit i} {
    return [expr {[dict get $unit x] + 0.51 + $i * [dict get $unit pitch]}]
}

# via2 from the drain (even) or source (odd) Metal2 stripes onto a track
proc tap {unit kind y} {
    for {set i 0} {$i <= [dict get $unit nf]} {incr i} {
        if {($kind eq "drain") != ($i % 2 == 0)} continue
        set x [stripe_x $unit $i]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    }
}

# The top gate pads joined on Metal3, then a Metal4 jumper down to a track
proc gate_tap {unit y} {
    set strap [expr {[dict get $unit y] + [dict get $unit w] + 0.81}]
    set first [expr {[stripe_x $unit 0] + 0.3}]
    set last [expr {[stripe_x $unit [dict get $unit nf]] - 0.3}]
    rect m3 $first [expr {$strap - 0.145}] $last [expr {$strap + 0.145}]
    for {set i 0} {$i < [dict get $unit nf]} {incr i} {
        set x [expr {([stripe_x $unit $i] + [stripe_x $unit [expr {$i + 1}]]) / 2}]
        rect via2 [expr {$x - 0.1}] [expr {$strap - 0.145}] [expr {$x + 0.1}] [expr {$strap + 0.145}]
    }
    set x [expr {([stripe_x $unit 0] + [stripe_x $unit 1]) / 2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$strap + 0.2}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.2}] [expr {$strap - 0.145}] [expr {$x + 0.2}] [expr {$strap + 0.145}]
}

# A stack from a Metal3 track down onto the left edge of a tie ring, on its
# outer side, where nothing of the device lies.
proc ring_tie {x y} {
    rect m1 [expr {$x - 0.6}] [expr {$y - 0.3}] [expr {$x + 0.08}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.5}] [expr {$y - 0.15}] [expr {$x - 0.2}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.6}] [expr {$y - 0.3}] [expr {$x - 0.1}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.5}] [expr {$y - 0.15}] [expr {$x - 0.2}] [expr {$y + 0.15}]
}

# One row of units that share their ring edges. Each unit is a list
# {name fingers drain source gate}; every net of the row gets a Metal3 track
# across it, the bulk first, and the bulk track is tied to the ring.
proc draw_row {model w l x y units bulk bus_left} {
    set nets [list $bulk]
    foreach spec $units {
        foreach net [lrange $spec 2 4] {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    set step [expr {($w - 1.2) / max(1, [llength $nets] - 1)}]
    set tracks [dict create]
    set index 0
    foreach net $nets {
        dict set tracks $net [expr {$y + 1.2 + $index * $step}]
        incr index
    }

    set cursor $x
    foreach spec $units {
        lassign $spec name nf drain source gate
        set unit [unit $name $model $w $l $nf $cursor $y]
        tap $unit drain [dict get $tracks $drain]
        tap $unit source [dict get $tracks $source]
        gate_tap $unit [dict get $tracks $gate]
        set cursor [expr {$cursor + [dict get $unit width]}]
    }
    dict for {net ty} $tracks {
        rect m3 $bus_left [expr {$ty - 0.25}] $cursor [expr {$ty + 0.25}]
    }
    ring_tie $x [dict get $tracks $bulk]
    return [dict create tracks $tracks top [expr {$y + $w + 1.18}] end $cursor]
}

# A Metal4 riser per net on the left, joined by via3 to each row's track
proc risers {rows bus_x} {
    set heights [dict create]
    foreach row $rows {
        dict for {net ty} [dict get $row tracks] { dict lappend heights $net $ty }
    }
    dict for {net ys} $heights {
        set x [dict get $bus_x $net]
        set ys [lsort -real $ys]
        rect m4 [expr {$x - 0.25}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.25}] [expr {[lindex $ys end] + 0.25}]
        foreach ty $ys {
            rect via3 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
        }
    }
    return $heights
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------
# Sizes from the netlist
# ---------------------------------------------------------------------------

foreach name {MN1 MN2 MP1 MP2 MNT MPT} {
    set finger($name) [expr {double([size_of $devices $name w]) / [size_of $devices $name ng]}]
    set length($name) [size_of $devices $name l]
    set fingers($name) [expr {int([size_of $devices $name ng])}]
}
foreach pair {{MN1 MN2} {MP1 MP2}} {
    lassign $pair a b
    if {$fingers($a) != $fingers($b) || $finger($a) != $finger($b) || $length($a) != $length($b)} {
        error "$a and $b differ, and a pair must be drawn from equal units"
    }
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# Each pair is a common centroid of two rows, A then B above B then A, with a
# dummy at each end. With an odd finger count the larger unit of each device
# takes the left column, which keeps both centroids on one vertical line; the
# rows then differ by one finger of each device.
proc pair_units {prefix a b nf drains gates bulk row} {
    set big [expr {($nf + 1) / 2}]
    set small [expr {$nf / 2}]
    set order [expr {$row == 0 ? [list $a $b] : [list $b $a]}]
    set units [list [list ${prefix}D${row}L 2 $bulk $bulk $bulk]]
    foreach device $order size [list $big $small] {
        lappend units [list ${device}_$row $size [dict get $drains $device] \
                           [dict get $drains source] [dict get $gates $device]]
    }
    lappend units [list ${prefix}D${row}R 2 $bulk $bulk $bulk]
    return $units
}

set nets {VSS VDD TN TP FT1 FT2 FB1 FB2 INN INP VBN VBP}
set bus_x [dict create]
set x -1.2
foreach net $nets {
    set x [expr {$x - 1.2}]
    dict set bus_x $net $x
}
set bus_left [expr {$x - 0.6}]

# Wells of different nets stand apart by more than the hv well spacing.
set gap 4.0
set rows {}

# NMOS tail, its source on the ring
set y 0.0
set tail [draw_row sg13_hv_nmos $finger(MNT) $length(MNT) 0 $y \
    [list [list MNT $fingers(MNT) TN VSS VBN]] VSS $bus_left]
lappend rows $tail

# NMOS pair on the tail's ring
set ndrains [dict create MN1 FT1 MN2 FT2 source TN]
set ngates [dict create MN1 INN MN2 INP]
foreach row {0 1} {
    set y [dict get [lindex $rows end] top]
    lappend rows [draw_row sg13_hv_nmos $finger(MN1) $length(MN1) 0 $y \
        [pair_units N MN1 MN2 $fingers(MN1) $ndrains $ngates VSS $row] VSS $bus_left]
}

# PMOS pair in its own well, bulk on the common source TP
set pdrains [dict create MP1 FB1 MP2 FB2 source TP]
set pgates [dict create MP1 INN MP2 INP]
set y [expr {[dict get [lindex $rows end] top] + $gap}]
set pair_bottom $y
foreach row {0 1} {
    lappend rows [draw_row sg13_hv_pmos $finger(MP1) $length(MP1) 0 $y \
        [pair_units P MP1 MP2 $fingers(MP1) $pdrains $pgates TP $row] TP $bus_left]
    set y [dict get [lindex $rows end] top]
}

# The pair's well reaches 0.77 um past the ring centre lines. Its rectangle
# goes to the extraction's join, which gives it the kit's junction to
# substrate, since Magic extracts none.
set well_inset 0.77
set pair_well [list [expr {-$well_inset}] [expr {$pair_bottom - $well_inset}] \
    [expr {[dict get [lindex $rows end] end] + $well_inset}] [expr {$y + $well_inset}]]

# PMOS tail on top, in a well on VDD
set y [expr {$y + $gap}]
lappend rows [draw_row sg13_hv_pmos $finger(MPT) $length(MPT) 0 $y \
    [list [list MPT $fingers(MPT) TP VDD VBP]] VDD $bus_left]

set heights [risers $rows $bus_x]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

foreach net {VSS VDD FT1 FT2 FB1 FB2 INN INP VBN VBP} {
    set x [dict get $bus_x $net]
    set y [lindex [lsort -real [dict get $heights $net]] 0]
    port_label $net m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

file mkdir build/layout
set wells [open build/layout/davit_input.wells w]
puts $wells "* davit_input wells off VDD, in um, written by layout/davit_input.tcl"
puts $wells "TP [join [lmap value $pair_well {format %.3f $value}] { }]"
close $wells
select top cell
gds write build/layout/davit_input.gds
quit -noprompt
