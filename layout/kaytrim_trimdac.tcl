drc off
snap internal
cellname rename (UNNAMED) kaytrim_trimdac
box 0 0 0 0

# places are in um, magic's internal grid is 5 nm
proc grid {value} {
    return [expr {round($value * 200)}]
}

# The switch block is drawn in its own frame (u along the slices, v up from the switches) and turned
# a quarter clockwise into place right of the array, so u runs down and v runs right.
set turned 0
proc place {u v} {
    if {!$::turned} {
        return [list $u $v]
    }
    return [list [expr {$::block_x + $v}] [expr {$::block_y - $u}]]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [place $x1 $y1] ax ay
    lassign [place $x2 $y2] bx by
    box [grid [expr {min($ax, $bx)}]] [grid [expr {min($ay, $by)}]] [grid [expr {max($ax, $bx)}]] [grid [expr {max($ay, $by)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with the wider metal1 overlap on the vertical sides
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square via2 $x $y 0.14
}

# metal2 up to metal4, with a metal3 pad of the minimum area
proc via23 {x y} {
    square via2 $x $y 0.14
    square metal3 $x $y 0.25
    square via3 $x $y 0.16
    square metal4 $x $y 0.2
}

# kit generator with its fixed box starting at x0 y0
proc device {generator name x0 y0 settings} {
    set parameters [sky130::${generator}_defaults]
    foreach {key value} $settings {
        dict set parameters $key $value
    }
    box [grid $x0] [grid $y0] [grid $x0] [grid $y0]
    magic::gencell sky130::$generator $name {*}$parameters
    set cell [instance list celldef $name]
    lassign [cellname property $cell FIXED_BBOX] left bottom right top
    set width [expr {($right - $left) / 200.0}]
    set height [expr {($top - $bottom) / 200.0}]

    # in the turned frame the device is placed again, rotated, with its frame on the same place
    if {$::turned} {
        select cell $name
        delete
        lassign [place [expr {$x0 + $width}] $y0] x y
        box [grid $x] [grid $y] [grid $x] [grid $y]
        select cell [getcell $cell 90]
        identify $name
    }
    return [list $width $height]
}

proc terminal {net x y} {
    lappend ::terminals($net) [list $x $y]
}

# unit array
# Places are 5 across and 24 down. The inner 3 by 22 hold the 63 binary units, MUR and one spare pair,
# and the outer ring holds dummies and the four vsw reference units. Each unit has its own guard ring,
# and abutted units share the ring bars, which carry vss on metal1.
# The left ring column holds dummies of L=2 to keep the cell near the bias's width. Their frames, ring
# bars and contacts face the edge units as a unit's would, and the right ring column stays at L=16
# because it holds the reference units.
set unit_width 17.43
set unit_height 2.57
set side_length 2
set side_width [expr {$side_length + 1.43}]
set column_widths [list $side_width $unit_width $unit_width $unit_width $unit_width]
set columns [llength $column_widths]
set rows 24
set inner_columns [expr {$columns - 2}]
set inner_rows [expr {$rows - 2}]

set column_x {}
set x 0.0
foreach width $column_widths {
    lappend column_x $x
    set x [expr {$x + $width}]
}
set array_right $x
set array_top [expr {$rows * $unit_height}]

proc column_centre {c} {
    return [expr {[lindex $::column_x $c] + [lindex $::column_widths $c] / 2.0}]
}

# Every inner unit has a partner mirrored through the array's centre, so each cell's centroid is the
# centre. The 32-unit cell takes the two diagonals of the inner block, one place a row on each. The pair
# nearest the centre, where the diagonals meet, holds MU0_0 and MUR instead. The other mirrored pairs
# are sorted by their distance from the centre in um, the furthest is left as dummies, and the rest are
# dealt out one at a time to the cell furthest behind its share (8, 4, 2 and 1 pairs for cells 4 to 1),
# so every cell reaches from near the centre to the ends.
proc mirror {i j} {
    return [list [expr {$::inner_columns - 1 - $i}] [expr {$::inner_rows - 1 - $j}]]
}

set owner [dict create]
for {set j 0} {$j < $inner_rows} {incr j} {
    set i [expr {round(($inner_columns - 1) * $j / double($inner_rows - 1))}]
    dict set owner $i,$j 5
    dict set owner [expr {$inner_columns - 1 - $i}],$j 5
}

set pairs {}
for {set j 0} {$j < $inner_rows / 2} {incr j} {
    for {set i 0} {$i < $inner_columns} {incr i} {
        set dx [expr {($i - ($inner_columns - 1) / 2.0) * $unit_width}]
        set dy [expr {($j - ($inner_rows - 1) / 2.0) * $unit_height}]
        lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $i $j]
    }
}
set pairs [lsort -real -index 0 [lsort -integer -index 1 $pairs]]

lassign [lindex $pairs 0] distance i j
dict set owner $i,$j 0
dict set owner [join [mirror $i $j] ,] r
set free {}
foreach pair [lrange $pairs 1 end] {
    lassign $pair distance i j
    if {![dict exists $owner $i,$j]} {
        lappend free $pair
    }
}
lassign [lindex $free end] distance i j
dict set owner $i,$j spare
dict set owner [join [mirror $i $j] ,] spare

set shares {4 8 3 4 2 2 1 1}
set dealt [dict create 4 0 3 0 2 0 1 0]
set count [expr {[llength $free] - 1}]
set position 0
foreach pair [lrange $free 0 end-1] {
    incr position
    set best ""
    foreach {bit share} $shares {
        set behind [expr {$share * $position / double($count) - [dict get $dealt $bit]}]
        if {$best eq "" || $behind > $best_behind + 1e-9} {
            set best $bit
            set best_behind $behind
        }
    }
    dict incr dealt $best
    lassign $pair distance i j
    dict set owner $i,$j $best
    dict set owner [join [mirror $i $j] ,] $best
}

# unit names in row order, bottom row first
set unit_name [dict create]
set next [dict create 0 0 1 0 2 0 3 0 4 0 5 0]
for {set j 0} {$j < $inner_rows} {incr j} {
    for {set i 0} {$i < $inner_columns} {incr i} {
        set bit [dict get $owner $i,$j]
        set slot [expr {$i + 1}],[expr {$j + 1}]
        if {$bit eq "r"} {
            dict set unit_name $slot [list MUR cellr]
        } elseif {$bit ne "spare"} {
            dict set unit_name $slot [list MU${bit}_[dict get $next $bit] cell$bit]
            dict incr next $bit
        }
    }
}
dict for {bit units} $next {
    if {$units != 1 << $bit} {
        error "cell $bit has $units units"
    }
}

# drain tracks on metal3 over each column, at these offsets from the column centre
set drain_nets {cell0 cell1 cell2 cell3 cell4 cell5 cellr vref}
foreach net $drain_nets offset {1.0 1.8 2.6 3.4 4.2 5.0 5.8 6.6} {
    set drain_offset($net) $offset
}

proc unit_array {} {
    global column_widths columns rows unit_width unit_height unit_name array_right array_top
    for {set c 0} {$c < $columns} {incr c} {
        set width [lindex $column_widths $c]
        set half [expr {$width / 2}]
        set settings [list w 1 l [expr {$width - 1.43}] viagt 100 viagb 100]
        for {set r 0} {$r < $rows} {incr r} {
            set x0 [lindex $::column_x $c]
            set y0 [expr {$r * $unit_height}]
            set cx [column_centre $c]
            set cy [expr {$y0 + $unit_height / 2}]
            if {[dict exists $unit_name $c,$r]} {
                lassign [dict get $unit_name $c,$r] name drain
            } else {
                set name dummy_${c}_$r
                set drain vss
            }
            lassign [device sky130_fd_pr__nfet_01v8 $name $x0 $y0 $settings] frame_width frame_height
            if {abs($frame_width - $width) > 0.001 || abs($frame_height - $unit_height) > 0.001} {
                error "$name frame is $frame_width by $frame_height um"
            }

            # source to the left ring bar in local interconnect
            rect locali [expr {$cx - $half + 0.015}] [expr {$cy - 0.1}] [expr {$cx - $half + 0.615}] [expr {$cy + 0.1}]
            if {$drain eq "vss"} {
                rect locali [expr {$cx + $half - 0.615}] [expr {$cy - 0.1}] [expr {$cx + $half - 0.015}] [expr {$cy + 0.1}]
                rect locali [expr {$cx - 0.1}] [expr {$cy + 0.8}] [expr {$cx + 0.1}] [expr {$cy + 1.25}]
            } else {
                via1 [expr {$cx - 7.0}] [expr {$cy + 0.83}]
                lappend ::gate_vias($r) [expr {$cx - 7.0}]
                via1 [expr {$cx + 8.145}] $cy
                set track [expr {$cx + $::drain_offset($drain)}]
                rect metal2 [expr {$track - 0.3}] [expr {$cy - 0.15}] [expr {$cx + 8.3}] [expr {$cy + 0.15}]
                via2 $track $cy
                lappend ::drain_points($drain,$c) $cy
            }
        }
    }

    # vss rails on the shared ring bars, joined at both ends
    for {set r 0} {$r <= $rows} {incr r} {
        set y [expr {$r * $unit_height}]
        rect metal1 0 [expr {$y - 0.115}] $array_right [expr {$y + 0.115}]
    }
    foreach x [list 0 $array_right] {
        rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $array_top
    }
}

# one ntrim line over each row's gates, all picked up by a metal3 spine in the left dummy column
proc ntrim_lines {spine} {
    global unit_height
    set low 1e9
    set high -1e9
    foreach r [array names ::gate_vias] {
        set y [expr {($r + 0.5) * $unit_height + 0.83}]
        set xs [concat $::gate_vias($r) $spine]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        rect metal2 [expr {$x1 - 0.3}] [expr {$y - 0.15}] [expr {$x2 + 0.3}] [expr {$y + 0.15}]
        via2 $spine $y
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    rect metal3 [expr {$spine - 0.2}] [expr {$low - 0.3}] [expr {$spine + 0.2}] [expr {$high + 0.3}]
}

# drain tracks along each column to the net's height, then a metal4 bus to the net's line in the band
# vref has no bus: its track meets a metal3 line from the rail block at its height.
proc drain_buses {bus_y bus_end} {
    global drain_offset
    foreach key [lsort [array names ::drain_points]] {
        lassign [split $key ,] net c
        set x [expr {[column_centre $c] + $drain_offset($net)}]
        set ys [concat $::drain_points($key) [dict get $bus_y $net]]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        rect metal3 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.3}]
        lappend starts($net) $x
        if {$net ne "vref"} {
            square via3 $x [dict get $bus_y $net] 0.16
        }
    }
    foreach net [array names starts] {
        if {$net eq "vref"} {
            continue
        }
        set y [dict get $bus_y $net]
        set x1 [tcl::mathfunc::min {*}$starts($net)]
        rect metal4 [expr {$x1 - 0.3}] [expr {$y - 0.2}] [expr {[dict get $bus_end $net] + 0.3}] [expr {$y + 0.2}]
    }
    return $starts(vref)
}

# periphery devices in the manner of the latch: nmos frames stand on base, pmos frames hang from it.
# terminals is {left gate right}; a side on the ring's own net joins the ring in local interconnect,
# every other terminal gets a via1 for a metal2 riser.
proc mos {type name w l xc base terminals} {
    set strip [expr {$l / 2.0 + 0.145}]
    set via_x [expr {max(0.5, $l / 2.0 + 0.355)}]
    if {$type eq "nfet_01v8"} {
        set bottom $base
        set top [expr {$base + $w + 1.26}]
        set settings [list w $w l $l botc 0 viagb 100]
        set rail vss
    } else {
        set top $base
        set bottom [expr {$base - $w - 1.31}]
        set settings [list w $w l $l topc 0 viagt 100]
        set rail vdd
    }
    lassign [device sky130_fd_pr__$type $name [expr {$xc - $l / 2.0 - 0.715}] $bottom $settings] width height
    if {abs($height - ($top - $bottom)) > 0.001} {
        error "$name is [format %.3f $height] um high, expected [format %.3f [expr {$top - $bottom}]]"
    }
    lassign $terminals left gate right

    # gate contact out past the guard ring
    if {$type eq "nfet_01v8"} {
        rect metal1 [expr {$xc - 0.13}] [expr {$top - 0.55}] [expr {$xc + 0.13}] [expr {$top + 0.47}]
        square via1 $xc [expr {$top + 0.28}] 0.13
        terminal $gate $xc [expr {$top + 0.28}]
        set strip_y [expr {$bottom + 0.475 + $w / 2.0}]
    } else {
        rect metal1 [expr {$xc - 0.13}] [expr {$bottom - 0.47}] [expr {$xc + 0.13}] [expr {$bottom + 0.55}]
        square via1 $xc [expr {$bottom - 0.28}] 0.13
        terminal $gate $xc [expr {$bottom - 0.28}]
        set strip_y [expr {$top - 0.475 - $w / 2.0}]
    }

    foreach side {-1 1} net [list $left $right] {
        if {$net eq $rail} {
            set inner [expr {$xc + $side * ($l / 2.0 + 0.06)}]
            set outer [expr {$xc + $side * ($l / 2.0 + 0.8)}]
            rect locali [expr {min($inner, $outer)}] [expr {$strip_y - 0.1}] [expr {max($inner, $outer)}] [expr {$strip_y + 0.1}]
        } else {
            set inner [expr {$xc + $side * ($l / 2.0 + 0.03)}]
            set outer [expr {$xc + $side * ($via_x + 0.16)}]
            rect metal1 [expr {min($inner, $outer)}] [expr {$strip_y - 0.16}] [expr {max($inner, $outer)}] [expr {$strip_y + 0.16}]
            square via1 [expr {$xc + $side * $via_x}] $strip_y 0.13
            terminal $net [expr {$xc + $side * $via_x}] $strip_y
        }
    }
    return [list $bottom $top]
}

# switch pairs, one slice each, on the bottom vss rail
# MSP and MSN share the cell node between them; the rounding slice has MSRN where MSP stands, so that
# each gate line meets its driver's column
set slice_pitch 4.4
set switch_pitch 2.2
set switch_l 0.3
proc switch_pairs {slices} {
    global switch_pitch switch_l
    set widths {0 0.42 1 0.5 2 1 3 2 4 4 5 8 r 0.42}
    foreach slice $slices {
        lassign $slice bit x
        set w [dict get $widths $bit]
        if {$bit eq "r"} {
            mos nfet_01v8 MSRN $w $switch_l $x 0 {outn rsel cellr}
            mos nfet_01v8 MSRV $w $switch_l [expr {$x + $switch_pitch}] 0 {cellr rselb vdd}
        } else {
            mos nfet_01v8 MSP$bit $w $switch_l $x 0 [list outp sel$bit cell$bit]
            mos nfet_01v8 MSN$bit $w $switch_l [expr {$x + $switch_pitch}] 0 [list cell$bit selb$bit outn]
        }
    }
}

# switch drivers and the vsw rail
# Two inverters a slice, first stage above the slice's first switch, on nmos and pmos rows. The rail's
# mirror and diodes stand at rail, left of the slices and beside the vsw reference units, with the
# capacitor below them on the bottom rail.
# The vref line is kept short because its capacitance delays the trim current at start-up.
proc switch_drivers {rail slices nmos_base pmos_top} {
    global switch_pitch

    # pmos and nmos columns kept clear of each other's risers
    mos nfet_01v8 MDV1 1 1 $rail $nmos_base {vmid vsw vsw}
    mos nfet_01v8 MDV2 1 1 [expr {$rail + 3.0}] $nmos_base {vss vmid vmid}
    mos pfet_01v8 MPREF 0.5 1 [expr {$rail + 1.45}] $pmos_top {vdd vref vref}
    mos pfet_01v8 MPMIR 2 1 [expr {$rail + 4.35}] $pmos_top {vdd vref vsw}
    mos nfet_01v8 MCV 3 3 [expr {$rail + 1.45}] 0 {vss vsw vss}

    # vsw follower in the gap before the first slice, its drain and gate down to the vdd band
    mos nfet_01v8 MVS 0.42 1 [expr {$rail + 5.95}] $nmos_base {vsw vdd vdd}

    foreach slice $slices {
        lassign $slice bit x
        set second [expr {$x + $switch_pitch}]
        if {$bit eq "r"} {
            set names {MDRAN MDRAP MDRBN MDRBP}
            set in round
            set mid rselb
            set out rsel
        } else {
            set names [list MDAN$bit MDAP$bit MDBN$bit MDBP$bit]
            set in trim$bit
            set mid selb$bit
            set out sel$bit
        }
        lassign $names first_n first_p second_n second_p
        mos nfet_01v8 $first_n 0.42 0.15 $x $nmos_base [list vss $in $mid]
        mos pfet_01v8 $first_p 0.42 0.15 $x $pmos_top [list vsw $in $mid]
        mos nfet_01v8 $second_n 0.42 0.15 $second $nmos_base [list vss $mid $out]
        mos pfet_01v8 $second_p 0.42 0.15 $second $pmos_top [list vsw $mid $out]
        set last $second
    }

    # two n-wells: MPREF and MPMIR on vdd, the driver pfets on vsw
    # The driver well sits on vsw so that supply edges do not reach the switch gates through its
    # junctions; the wells are 1.27 um apart, the kit's spacing for wells of different potential.
    set ::vdd_well [list [expr {$rail + 1.45 - 1.6}] [expr {$rail + 4.35 + 1.48}]]
    set ::vsw_well [list [expr {[lindex $slices 0 1] - 1.06}] [expr {$last + 1.15}]]
}

# routing: tracks pack into channels left-edge first, risers on metal2
proc pack {nets y0 pitch extend} {
    set spans {}
    set placed [dict create]
    foreach net $nets {
        set xs [lmap point $::terminals($net) {lindex $point 0}]
        if {[dict exists $extend $net]} {
            lappend xs [dict get $extend $net]
        }
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set row 0
        while {$row < [llength $ends] && [lindex $ends $row] + 1.0 > $x1} {
            incr row
        }
        if {$row == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $row $x2
        }
        set y [expr {$y0 + $row * $pitch}]
        lappend ::tracks($net) [list metal3 $y $x1 $x2]
        dict set placed $net $y
    }
    return $placed
}

proc band {net y x1 x2} {
    lappend ::tracks($net) [list metal4 $y $x1 $x2]
}

proc route {} {
    foreach net [array names ::terminals] {
        set points $::terminals($net)
        if {![info exists ::tracks($net)]} {
            # a net without tracks is one column, such as a gate line between its nmos and pmos
            set xs [lsort -unique [lmap point $points {lindex $point 0}]]
            if {[llength $xs] != 1} {
                error "$net has terminals at x $xs and no track"
            }
            set ys [lmap point $points {lindex $point 1}]
            rect metal2 [expr {$xs - 0.14}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
                [expr {$xs + 0.14}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
            continue
        }
        set track_ys [lmap track $::tracks($net) {lindex $track 1}]
        foreach point $points {
            lassign $point x y
            set ys [concat $track_ys $y]
            rect metal2 [expr {$x - 0.14}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
                [expr {$x + 0.14}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
            foreach track $::tracks($net) {
                lassign $track layer track_y
                if {$layer eq "metal3"} {
                    via2 $x $track_y
                } else {
                    via23 $x $track_y
                }
            }
        }
        foreach track $::tracks($net) {
            lassign $track layer y x1 x2
            set half [expr {$layer eq "metal3" ? 0.17 : 0.2}]
            rect $layer [expr {$x1 - 0.3}] [expr {$y - $half}] [expr {$x2 + 0.3}] [expr {$y + $half}]
        }
    }
}

# floorplan
# The switch block's own frame has the array's right edge at u = 0. The block stands 0.6 um right of
# the array with its far end level with the array's bottom, so its near end, the rail devices, comes
# out 41 um up, and the cell buses climb in steps above it.
set rail_x 2.7
set first_slice [expr {$rail_x + 8.5}]
set slices {}
foreach bit {0 1 2 3 4 5 r} {
    lappend slices [list $bit [expr {$first_slice + [llength $slices] * $slice_pitch}]]
}
set nmos_base 11.8
set pmos_top 18.5
set vss_x [expr {$rail_x - 1.7}]
set vdd_x [expr {$first_slice + 6 * $slice_pitch + 3.7}]
set right_edge [expr {$vdd_x + 0.3}]
set block_x [expr {$array_right + 0.6}]
set block_y [expr {$right_edge - 0.21}]

# The vsw reference units stand in the right ring column level with the rail devices, because vref is
# slow at start-up and a longer line delayed the trim current further.
set vref_y [expr {$block_y + 0.5}]
set vref_rows {}
for {set r 1} {$r < $rows - 1} {incr r} {
    lappend vref_rows [list [expr {abs(($r + 0.5) * $unit_height - $vref_y)}] $r]
}
foreach row [lrange [lsort -real -index 0 $vref_rows] 0 3] {
    lappend muv_rows [lindex $row 1]
}
foreach r [lsort -integer $muv_rows] index {0 1 2 3} {
    dict set unit_name [expr {$columns - 1}],$r [list MUV$index vref]
}

unit_array

set turned 1
switch_pairs $slices
switch_drivers $rail_x $slices $nmos_base $pmos_top

# vss of the driver nmos row comes down at the rail end, vdd up the far end
terminal vss $vss_x $nmos_base
terminal vss $vss_x 0
via1 $vss_x $nmos_base
via1 $vss_x 0
terminal vdd $vdd_x $pmos_top
via1 $vdd_x $pmos_top

# tap rail of the driver well tied to vsw on the first driver's source riser
set vsw_tap_x [expr {$first_slice - 0.5}]
terminal vsw $vsw_tap_x $pmos_top
via1 $vsw_tap_x $pmos_top

# metal4 band over the switches: the outputs, the cell nodes and the vdd link
# The outputs run lowest, so that their risers from the switch drains never run beside a gate line,
# and vdd runs highest, away from the outputs. Each cell line runs on past the rail end to its own
# step, where the bus from the array meets it.
set band_nets {outp outn cell0 cell1 cell2 cell3 cell4 cell5 cellr vdd}
set band_v [dict create]
set bus_y [dict create vref $vref_y]
set bus_end [dict create]
foreach net $band_nets {
    set v [expr {1.0 + 0.8 * [dict size $band_v]}]
    dict set band_v $net $v
    set xs [lmap point $terminals($net) {lindex $point 0}]
    if {[string match cell* $net]} {
        set rise [expr {[dict size $bus_end] + 1.5}]
        dict set bus_y $net [expr {$block_y + $rise}]
        dict set bus_end $net [expr {$block_x + $v - 0.1}]
        lappend xs [expr {-$rise}]
    }
    band $net $v [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# gate lines between the drivers and the switches, then the rail nets over the drivers
set gate_nets {}
foreach bit {0 1 2 3 4 5} {
    lappend gate_nets sel$bit selb$bit
}
lappend gate_nets rsel rselb
pack $gate_nets 10.3 0.65 {}
pack {vsw vmid} 14.9 0.65 {}

# vref on metal4 above the pmos row, so that it never runs beside vsw, down to metal3 past the rail end
set vref_v [expr {$pmos_top + 1.0}]
set xs [lmap point $terminals(vref) {lindex $point 0}]
band vref $vref_v -0.5 [tcl::mathfunc::max {*}$xs]
square via3 -0.5 $vref_v 0.16

route

# rails of the block's rows
rect metal1 0 -0.115 $right_edge 0.115
lassign $vdd_well vdd_left vdd_right
lassign $vsw_well vsw_left vsw_right
rect metal1 $vss_x [expr {$nmos_base - 0.115}] $vsw_right [expr {$nmos_base + 0.115}]
rect metal1 $vdd_left [expr {$pmos_top - 0.115}] $vdd_right [expr {$pmos_top + 0.115}]
rect metal1 $vsw_left [expr {$pmos_top - 0.115}] $vsw_right [expr {$pmos_top + 0.115}]
rect nwell $vdd_left [expr {$pmos_top - 3.66}] $vdd_right [expr {$pmos_top + 0.3}]
rect nwell $vsw_left [expr {$pmos_top - 2.0}] $vsw_right [expr {$pmos_top + 0.3}]

# vdd from the far end to the mirror's rail on metal3, above the vref band
# The link keeps 2 um clear of the vsw tap rail, because run over it, it put 2.6 fF from vdd on vsw,
# which carried the supply ripple to the switch gates. Its rail end riser runs between the vref riser
# and MPMIR's gate riser.
set vdd_link_x [expr {$rail_x + 3.3}]
set vdd_link_y [expr {$pmos_top + 2.0}]
via1 $vdd_link_x $pmos_top
foreach x [list $vdd_link_x $vdd_x] {
    rect metal2 [expr {$x - 0.16}] [expr {$pmos_top - 0.2}] [expr {$x + 0.16}] [expr {$vdd_link_y + 0.2}]
    via2 $x $vdd_link_y
}
rect metal3 [expr {$vdd_link_x - 0.3}] [expr {$vdd_link_y - 0.2}] [expr {$vdd_x + 0.3}] [expr {$vdd_link_y + 0.2}]

set trim_y [expr {($nmos_base + $pmos_top) / 2}]
set block_ports [list \
    vdd metal1 [expr {$rail_x + 0.6}] $pmos_top \
    outp metal4 [expr {$first_slice + 1.0}] [dict get $band_v outp] \
    outn metal4 [expr {$first_slice + 3.0}] [dict get $band_v outn]]
foreach slice $slices {
    lassign $slice bit x
    lappend block_ports [expr {$bit eq "r" ? "round" : "trim$bit"}] metal2 $x $trim_y
}
foreach {net layer x y} $block_ports {
    set port_place($net) [place $x $y]
    set port_layer($net) $layer
}
set turned 0

# array wiring
set spine [expr {$side_width / 2}]
ntrim_lines $spine
set vref_tracks [drain_buses $bus_y $bus_end]
set vref_x [tcl::mathfunc::min {*}$vref_tracks]
rect metal3 [expr {$vref_x - 0.2}] [expr {$vref_y - 0.2}] [expr {$block_x + $vref_v + 0.2}] [expr {$vref_y + 0.2}]

# vss of the block joined to the array's row rails
for {set r 0} {$r * $unit_height < $block_y} {incr r} {
    set y [expr {$r * $unit_height}]
    rect metal1 $array_right [expr {$y - 0.115}] $block_x [expr {$y + 0.115}]
}

# ports, in the schematic's order
set port_place(vss) {1.0 0}
set port_layer(vss) metal1
set port_place(ntrim) [list $spine [expr {$array_top / 2}]]
set port_layer(ntrim) metal3
set index 1
foreach net {vdd vss outp outn ntrim trim0 trim1 trim2 trim3 trim4 trim5 round} {
    lassign $port_place($net) x y
    box [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c $port_layer($net)
    port make $index
    incr index
}

select top cell
writeall force
gds write kaytrim_trimdac.gds
quit -noprompt
