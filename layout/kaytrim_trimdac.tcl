drc off
snap internal
cellname rename (UNNAMED) kaytrim_trimdac
box 0 0 0 0

# places are in um, magic's internal grid is 5 nm
proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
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
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] left bottom right top
    return [list [expr {($right - $left) / 200.0}] [expr {($top - $bottom) / 200.0}]]
}

proc terminal {net x y} {
    lappend ::terminals($net) [list $x $y]
}

# unit array
# Slots are 10 by 10 units, the outer ring dummies. Each unit has its own guard ring, and abutted units
# share the ring bars, which carry vss on metal1.
set unit_width 17.43
set unit_height 2.57
set slots 10

# The 8 by 8 core holds the 63 binary units and MUR. Every unit has a partner mirrored through the
# array's centre, so each cell's centroid is the centre.
# The 32-unit cell takes both diagonals. The 24 other mirrored pairs are sorted by their distance from
# the centre in um; the nearest pair holds MU0_0 and MUR, and the rest are dealt out one at a time to
# the cell furthest behind its share (8, 8, 4, 2 and 1 pairs for cells 5 to 1), so every cell reaches
# from near the centre to the corners.
set pairs {}
for {set j 0} {$j < 4} {incr j} {
    for {set i 0} {$i < 8} {incr i} {
        if {$i == $j || $i + $j == 7} {
            continue
        }
        set dx [expr {($i - 3.5) * $unit_width}]
        set dy [expr {($j - 3.5) * $unit_height}]
        lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $i $j]
    }
}
set pairs [lsort -real -index 0 [lsort -integer -index 1 $pairs]]

set owner [dict create]
for {set i 0} {$i < 8} {incr i} {
    dict set owner $i,$i 5
    dict set owner $i,[expr {7 - $i}] 5
}
lassign [lindex $pairs 0] distance i j
dict set owner $i,$j 0
dict set owner [expr {7 - $i}],[expr {7 - $j}] r
set shares {5 8 4 8 3 4 2 2 1 1}
set dealt [dict create 5 0 4 0 3 0 2 0 1 0]
set count [expr {[llength $pairs] - 1}]
set position 0
foreach pair [lrange $pairs 1 end] {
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
    dict set owner [expr {7 - $i}],[expr {7 - $j}] $best
}

# unit names in row order, bottom row first
set unit_name [dict create]
set next [dict create 0 0 1 0 2 0 3 0 4 0 5 0]
for {set j 0} {$j < 8} {incr j} {
    for {set i 0} {$i < 8} {incr i} {
        set bit [dict get $owner $i,$j]
        set slot [expr {$i + 1}],[expr {$j + 1}]
        if {$bit eq "r"} {
            dict set unit_name $slot [list MUR cellr]
        } else {
            dict set unit_name $slot [list MU${bit}_[dict get $next $bit] cell$bit]
            dict incr next $bit
        }
    }
}

# The vsw reference units stand in the ring beside the drivers, because vref is slow at start-up and a
# line across the whole array delayed the trim current further.
foreach slot {9,4 9,5 9,6 9,7} index {0 1 2 3} {
    dict set unit_name $slot [list MUV$index vref]
}

# drain tracks on metal3 over each column, at these offsets from the column centre
set drain_nets {cell0 cell1 cell2 cell3 cell4 cell5 cellr vref}
foreach net $drain_nets offset {1.0 1.8 2.6 3.4 4.2 5.0 5.8 6.6} {
    set drain_offset($net) $offset
}
set unit_settings {w 1 l 16 viagt 100 viagb 100}

proc unit_array {} {
    global unit_width unit_height slots unit_name unit_settings
    for {set c 0} {$c < $slots} {incr c} {
        for {set r 0} {$r < $slots} {incr r} {
            set x0 [expr {$c * $unit_width}]
            set y0 [expr {$r * $unit_height}]
            set cx [expr {$x0 + $unit_width / 2}]
            set cy [expr {$y0 + $unit_height / 2}]
            if {[dict exists $unit_name $c,$r]} {
                lassign [dict get $unit_name $c,$r] name drain
            } else {
                set name dummy_${c}_$r
                set drain vss
            }
            device sky130_fd_pr__nfet_01v8 $name $x0 $y0 $unit_settings

            # source to the left ring bar in local interconnect
            rect locali [expr {$cx - 8.7}] [expr {$cy - 0.1}] [expr {$cx - 8.1}] [expr {$cy + 0.1}]
            if {$drain eq "vss"} {
                rect locali [expr {$cx + 8.1}] [expr {$cy - 0.1}] [expr {$cx + 8.7}] [expr {$cy + 0.1}]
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
    set right [expr {$slots * $unit_width}]
    for {set r 0} {$r <= $slots} {incr r} {
        set y [expr {$r * $unit_height}]
        rect metal1 0 [expr {$y - 0.115}] $right [expr {$y + 0.115}]
    }
    set top [expr {$slots * $unit_height}]
    foreach x [list 0 $right] {
        rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $top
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

# drain tracks down each column to a metal4 bus at the net's height, which runs on to the switches
proc drain_buses {bus_y bus_end} {
    global unit_width drain_offset
    foreach key [lsort [array names ::drain_points]] {
        lassign [split $key ,] net c
        set x [expr {($c + 0.5) * $unit_width + $drain_offset($net)}]
        set ys [concat $::drain_points($key) [dict get $bus_y $net]]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        rect metal3 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.3}]
        square via3 $x [dict get $bus_y $net] 0.16
        lappend starts($net) $x
    }
    foreach net [array names starts] {
        set y [dict get $bus_y $net]
        set x1 [tcl::mathfunc::min {*}$starts($net)]
        rect metal4 [expr {$x1 - 0.3}] [expr {$y - 0.2}] [expr {[dict get $bus_end $net] + 0.3}] [expr {$y + 0.2}]
    }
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
set array_right [expr {$slots * $unit_width}]
set array_top [expr {$slots * $unit_height}]
set rail_x [expr {$array_right + 2.7}]
set first_slice [expr {$rail_x + 8.5}]
set slices {}
foreach bit {0 1 2 3 4 5 r} {
    lappend slices [list $bit [expr {$first_slice + [llength $slices] * $slice_pitch}]]
}

unit_array
switch_pairs $slices
set nmos_base 11.8
set pmos_top 18.5
switch_drivers $rail_x $slices $nmos_base $pmos_top

# vss of the driver nmos row comes down at the left, vdd up the right edge
set vss_x [expr {$rail_x - 1.7}]
set vdd_x [expr {$first_slice + 6 * $slice_pitch + 3.7}]
set right_edge [expr {$vdd_x + 0.3}]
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

# metal4 band over the switches: the outputs, the cell nodes from the array and the vdd link
# The outputs run lowest, so that their risers from the switch drains never run beside a gate line,
# and vdd runs highest, away from the outputs.
set band_nets {outp outn cell0 cell1 cell2 cell3 cell4 cell5 cellr vdd}
set bus_y [dict create]
foreach net $band_nets {
    set y [expr {1.0 + 0.8 * [dict size $bus_y]}]
    dict set bus_y $net $y
    set xs [lmap point $terminals($net) {lindex $point 0}]
    if {[string match cell* $net]} {
        lappend xs [expr {$array_right + 0.6}]
    }
    band $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# gate lines between the drivers and the switches, then the rail nets over the drivers
set gate_nets {}
foreach bit {0 1 2 3 4 5} {
    lappend gate_nets sel$bit selb$bit
}
lappend gate_nets rsel rselb
pack $gate_nets 10.3 0.65 {}
pack {vsw vmid} 14.9 0.65 {}

# vref on metal4 above the pmos row, so that it never runs beside vsw
set xs [lmap point $terminals(vref) {lindex $point 0}]
dict set bus_y vref [expr {$pmos_top + 1.0}]
band vref [dict get $bus_y vref] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]

route
ntrim_lines [expr {$unit_width / 2 - 6.0}]
set bus_end [dict create vref [tcl::mathfunc::min {*}$xs]]
foreach net {cell0 cell1 cell2 cell3 cell4 cell5 cellr} {
    dict set bus_end $net [expr {$array_right + 0.6}]
}
drain_buses $bus_y $bus_end

# rails of the periphery rows
rect metal1 $array_right -0.115 $right_edge 0.115
lassign $vdd_well vdd_left vdd_right
lassign $vsw_well vsw_left vsw_right
rect metal1 $vss_x [expr {$nmos_base - 0.115}] $vsw_right [expr {$nmos_base + 0.115}]
rect metal1 $vdd_left [expr {$pmos_top - 0.115}] $vdd_right [expr {$pmos_top + 0.115}]
rect metal1 $vsw_left [expr {$pmos_top - 0.115}] $vsw_right [expr {$pmos_top + 0.115}]
rect nwell $vdd_left [expr {$pmos_top - 3.66}] $vdd_right [expr {$pmos_top + 0.3}]
rect nwell $vsw_left [expr {$pmos_top - 2.0}] $vsw_right [expr {$pmos_top + 0.3}]

# vdd from the right edge to the mirror's rail on metal3, above the vref band
# The link keeps 2 um clear of the vsw tap rail, because run over it, it put 2.6 fF from vdd on vsw,
# which carried the supply ripple to the switch gates. Its left riser runs between the vref riser and
# MPMIR's gate riser.
set vdd_link_x [expr {$rail_x + 3.3}]
set vdd_link_y [expr {$pmos_top + 2.0}]
via1 $vdd_link_x $pmos_top
foreach x [list $vdd_link_x $vdd_x] {
    rect metal2 [expr {$x - 0.16}] [expr {$pmos_top - 0.2}] [expr {$x + 0.16}] [expr {$vdd_link_y + 0.2}]
    via2 $x $vdd_link_y
}
rect metal3 [expr {$vdd_link_x - 0.3}] [expr {$vdd_link_y - 0.2}] [expr {$vdd_x + 0.3}] [expr {$vdd_link_y + 0.2}]

# ports, in the schematic's order
set index 1
set trim_y [expr {($nmos_base + $pmos_top) / 2}]
set ports [list \
    vdd metal1 [expr {$rail_x + 0.6}] $pmos_top \
    vss metal1 1.0 0 \
    outp metal4 [expr {$first_slice + 1.0}] [dict get $bus_y outp] \
    outn metal4 [expr {$first_slice + 3.0}] [dict get $bus_y outn] \
    ntrim metal3 [expr {$unit_width / 2 - 6.0}] [expr {$array_top / 2}]]
foreach slice $slices {
    lassign $slice bit x
    lappend ports [expr {$bit eq "r" ? "round" : "trim$bit"}] metal2 $x $trim_y
}
foreach {net layer x y} $ports {
    box [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
    incr index
}

select top cell
writeall force
gds write kaytrim_trimdac.gds
quit -noprompt
