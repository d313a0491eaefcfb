drc off
snap internal
cellname rename (UNNAMED) kaytrim_preamp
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

# place a generator so that its fixed box starts at x0 y0, and return its centre and half sizes
proc device {generator name x0 y0 settings} {
    set parameters [sky130::${generator}_defaults]
    foreach {key value} $settings {
        dict set parameters $key $value
    }
    box [grid $x0] [grid $y0] [grid $x0] [grid $y0]
    magic::gencell sky130::$generator $name {*}$parameters
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] left bottom right top
    set half_width [expr {($right - $left) / 400.0}]
    set half_height [expr {($top - $bottom) / 400.0}]
    return [list [expr {$x0 + $half_width}] [expr {$y0 + $half_height}] $half_width $half_height]
}

# metal2 tracks of each row, remembered for the spines
proc track {net y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    lappend ::tracks($net) [list $y $x1 $x2]
}

# one row of nfets sharing their guard rings; each device is {name gate left right}
# tracks maps a net to its height over the row centre, gates names the nets of the top and bottom gate pads
proc mos_row {x0 y0 w l devices tracks gates} {
    set x $x0
    foreach entry $devices {
        lassign $entry name gate left right
        lassign [device sky130_fd_pr__nfet_01v8 $name $x $y0 [list w $w l $l]] cx cy half_width half_height
        set strip [expr {$l / 2.0 + 0.145}]
        foreach {side net} [list -1 $left 1 $right] {
            via1 [expr {$cx + $side * $strip}] [expr {$cy + [dict get $tracks $net]}]
        }

        # gate pads get 0.11 um more metal1 outwards, for metal1 area and the via's overlap
        set pad_half [expr {max(0.145, $l / 2.0 - 0.02)}]
        set pad_inner [expr {$w / 2.0 + 0.16}]
        foreach side {1 -1} {
            rect metal1 [expr {$cx - $pad_half}] [expr {$cy + $side * $pad_inner}] \
                [expr {$cx + $pad_half}] [expr {$cy + $side * ($pad_inner + 0.34)}]
        }
        if {$gate eq "vss"} {
            rect locali [expr {$cx - 0.085}] [expr {$cy + $w / 2.0 + 0.19}] [expr {$cx + 0.085}] [expr {$cy + $half_height}]
        } else {
            set side [expr {$gate eq [lindex $gates 0] ? 1 : -1}]
            square via1 $cx [expr {$cy + $side * ($pad_inner + 0.17)}] 0.13
        }
        set x [expr {$x + 2 * $half_width}]
    }

    set y [expr {$y0 + $half_height}]
    dict for {net offset} $tracks {
        track $net [expr {$y + $offset}] [expr {$x0 - 0.3}] [expr {$x + 0.3}]
    }
    foreach net $gates side {1 -1} {
        if {$net ne ""} {
            track $net [expr {$y + $side * ($w / 2.0 + 0.33)}] [expr {$x0 - 0.3}] [expr {$x + 0.3}]
        }
    }

    # the vss track meets the left guard ring through a contact stack
    set y_vss [expr {$y + [dict get $tracks vss]}]
    square viali $x0 $y_vss 0.085
    via1 $x0 $y_vss
    return $x
}

# vertical metal3 spine that picks up every track of a net
proc spine {net x} {
    set low 1e9
    set high -1e9
    foreach entry $::tracks($net) {
        lassign $entry y x1 x2
        if {$x > $x2} {
            rect metal2 $x2 [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
        } elseif {$x < $x1} {
            rect metal2 [expr {$x - 0.3}] [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
        }
        via2 $x $y
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
}

# input pair, a cross quad between dummies
set pair_tracks {outp 2.4 outn 0.8 tail -0.8 vss -2.4}
set pair_gates {inp inn}
set pair_end [mos_row 0 0 7 0.3 {
    {pair_dummy1 vss vss vss}
    {MINN2 inn tail outp}
    {MINP2 inp tail outn}
    {pair_dummy2 vss vss vss}
} $pair_tracks $pair_gates]
mos_row 0 8.57 7 0.3 {
    {pair_dummy3 vss vss vss}
    {MINP1 inp tail outn}
    {MINN1 inn tail outp}
    {pair_dummy4 vss vss vss}
} $pair_tracks $pair_gates

# tail mirrors in one row beside the pair
set tail_start [expr {$pair_end + 5.5}]
set tail_devices {{tail_dummy1 vss vss vss}}
for {set index 1} {$index <= 8} {incr index} {
    lappend tail_devices [list MTAIL$index nbias vss tail]
}
lappend tail_devices {tail_dummy2 vss vss vss}
set tail_end [mos_row $tail_start 0 4 1 $tail_devices {tail 0.7 vss -0.9} {nbias ""}]

# load resistors, bars 1 4 5 8 for outp and 2 3 6 7 for outn, dummies at both ends
# the array's ring may not partly overlap the pair's, so it stands 1 um off and is strapped in locali
set pair_top [expr {2 * 8.57}]
set resistor_base [expr {$pair_top + 1.0}]
lassign [device sky130_fd_pr__res_high_po_1p41 loads 0 $resistor_base {l 22.34 nx 10}] rx ry
foreach x {0.5 6.4} {
    rect locali [expr {$x - 0.085}] $pair_top [expr {$x + 0.085}] $resistor_base
}
# head centres, ring and bar pitch as the generator draws 1.41 um bars of 22.34 um
set bottom_head [expr {$ry - 12.17}]
set top_head [expr {$ry + 12.17}]
proc bar {index} {
    return [expr {$::rx + 1.89 * ($index - 4.5)}]
}

foreach {first second y} [list 1 2 $bottom_head 4 5 $bottom_head 2 3 $top_head 6 7 $top_head] {
    rect metal1 [bar $first] [expr {$y - 0.25}] [bar $second] [expr {$y + 0.25}]
}
foreach index {0 9} {
    set ring [expr {$index == 0 ? $rx - 9.775 : $rx + 9.775}]
    foreach y [list $bottom_head $top_head] {
        rect locali [expr {min($ring, [bar $index])}] [expr {$y - 0.15}] [expr {max($ring, [bar $index])}] [expr {$y + 0.15}]
    }
}

set low_track [expr {$bottom_head - 0.7}]
set chain_track [expr {$top_head + 0.5}]
foreach {net first second y} [list \
        midn 3 6 $low_track \
        midp_low 1 4 $chain_track \
        midp_high 5 8 $chain_track] {
    rect metal2 [expr {[bar $first] - 0.3}] [expr {$y - 0.15}] [expr {[bar $second] + 0.3}] [expr {$y + 0.15}]
    via1 [bar $first] $y
    via1 [bar $second] $y
}
track vdd $low_track -0.3 [bar 1]
via1 [bar 1] $low_track
track outn $bottom_head [bar 7] [bar 7]
via1 [bar 7] $bottom_head
track outp [expr {$bottom_head + 0.7}] [bar 8] [bar 8]
via1 [bar 8] [expr {$bottom_head + 0.7}]

# spines between the pair and the tail row
set spine_x [expr {$pair_end + 0.7}]
foreach net {outp outn inp inn tail vss} {
    spine $net $spine_x
    set spine_at($net) $spine_x
    set spine_x [expr {$spine_x + 0.8}]
}

# ports, in the schematic's order
set index 1
foreach {net layer x y} [list \
        vdd metal2 0 $low_track \
        vss metal3 $spine_at(vss) 5 \
        inp metal3 $spine_at(inp) 12 \
        inn metal3 $spine_at(inn) 4 \
        outp metal3 $spine_at(outp) 14 \
        outn metal3 $spine_at(outn) 13 \
        nbias metal2 [expr {$tail_end - 0.5}] [lindex $tracks(nbias) 0 0]] {
    box [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
    incr index
}

select top cell
writeall force
gds write kaytrim_preamp.gds
quit -noprompt
