drc off
snap internal
cellname rename (UNNAMED) kaytrim_bias
box 0 0 0 0

# places are in um, magic's internal grid is 5 nm
proc grid {value} {
    return [expr {round($value * 200)}]
}

# every metal2 and metal3 shape is kept with its net, and shapes of different nets are checked for spacing at the end
set shapes {}

proc rect {layer x1 y1 x2 y2 {net ""}} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
    if {$net ne ""} {
        lappend ::shapes [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    }
}

proc square {layer x y half {net ""}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net
}

proc via1 {x y net} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}] $net
    square via1 $x $y 0.13
}

proc via2 {x y net} {
    square via2 $x $y 0.14
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}] $net
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $net
}

# li to metal2 on a guard ring or a resistor head
proc stack {x y net} {
    square viali $x $y 0.085
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    via1 $x $y $net
}

# place a generator with its fixed box from x0 y0, and return its centre and half sizes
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

# pins are metal2 landings, each joined to its net's spine by a metal2 track at its own height
proc pin {net x y} {
    lappend ::pins($net) [list $x $y]
}

proc spine {net x {low ""} {high ""}} {
    set bottom 1e9
    set top -1e9
    foreach entry $::pins($net) {
        lassign $entry px py
        if {abs($px - $x) > 0.01} {
            rect metal2 $px [expr {$py - 0.15}] [expr {$x + ($x > $px ? 0.3 : -0.3)}] [expr {$py + 0.15}] $net
        }
        via2 $x $py $net
        set bottom [expr {min($bottom, $py)}]
        set top [expr {max($top, $py)}]
    }
    if {$low ne ""} {set bottom [expr {min($bottom, $low)}]}
    if {$high ne ""} {set top [expr {max($top, $high)}]}
    set top [expr {max($top, $bottom + 0.4)}]
    rect metal3 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}] $net
    set ::spine_x($net) $x
}

# one row of mos devices sharing their guard rings, each {name gate gate_side left right}
# tracks maps a net to its height over the row centre; a terminal on the row's rail with no track goes to the ring in li
proc mos_row {type x0 y0 w l devices tracks rail} {
    set x $x0
    foreach entry $devices {
        lassign $entry name gate side left right
        lassign [device sky130_fd_pr__${type}_01v8 $name $x $y0 [list w $w l $l]] cx cy half_width half_height
        set strip [expr {$l / 2.0 + 0.145}]
        foreach {direction net} [list -1 $left 1 $right] {
            set sx [expr {$cx + $direction * $strip}]
            if {[dict exists $tracks $net]} {
                set ty [expr {$cy + [dict get $tracks $net]}]
                via1 $sx $ty $net
                pin $net $sx $ty
            } elseif {$net eq $rail} {
                set inner [expr {$cx + $direction * ($l / 2.0 + 0.06)}]
                set outer [expr {$cx + $direction * ($half_width + 0.1)}]
                rect locali $inner [expr {$cy - 0.1}] $outer [expr {$cy + 0.1}]
            }
        }

        set pad_half [expr {max(0.145, $l / 2.0 - 0.02)}]
        set pad_inner [expr {$w / 2.0 + 0.16}]
        if {$gate eq $rail} {
            rect locali [expr {$cx - 0.085}] [expr {$cy + $w / 2.0 + 0.19}] [expr {$cx + 0.085}] [expr {$cy + $half_height}]
        } else {
            rect metal1 [expr {$cx - $pad_half}] [expr {$cy + $side * $pad_inner}] \
                [expr {$cx + $pad_half}] [expr {$cy + $side * ($pad_inner + 0.34)}]
            set gy [expr {$cy + $side * ($pad_inner + 0.17)}]
            via1 $cx $gy $gate
            pin $gate $cx $gy
        }
        set ::place($name) [list $cx $cy $half_width $half_height]
        set x [expr {$x + 2 * $half_width}]
    }
    return $x
}

# guard ring to its net's spine
proc ring_tie {net x y} {
    stack $x $y $net
    pin $net $x $y
}

# reference diode, three columns of 21 W=1 L=16 units with a dummy row at each end
# the sense units MQS1 to MQS3 take the bottom row, MQS3 in the corner nearest the precharge, because qa
# is a node of tens of nA
set unit_width 17.43
set unit_height 2.57
set columns 3
set rows 21
set strip 8.145
set array_top [expr {$rows * $unit_height}]
set array_right [expr {$columns * $unit_width}]
set unit 0
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x0 [expr {$column * $unit_width}]
        set y0 [expr {$row * $unit_height}]
        if {$row == 0} {
            set name MQS[expr {$column + 1}]
        } elseif {$row == 0 || $row == $rows - 1} {
            set name reference_dummy[expr {$column + 1}]_[expr {$row == 0 ? 1 : 2}]
        } else {
            incr unit
            set name MR$unit
        }
        lassign [device sky130_fd_pr__nfet_01v8 $name $x0 $y0 {w 1 l 16}] cx cy
        set left [expr {$cx - $strip}]
        set right [expr {$cx + $strip}]

        # sources join the ring in li
        rect locali [expr {$cx - 8.23}] [expr {$cy - 0.1}] [expr {$cx - 8.63}] [expr {$cy + 0.1}]
        if {[string match reference_dummy* $name]} {
            rect locali [expr {$cx + 8.23}] [expr {$cy - 0.1}] [expr {$cx + 8.63}] [expr {$cy + 0.1}]
            rect locali [expr {$cx - 0.085}] [expr {$cy + 0.69}] [expr {$cx + 0.085}] [expr {$cy + 1.285}]
        } elseif {[string match MQS* $name]} {
            # drain qa under the end of the ntrim column line, gate up to the line
            rect metal1 [expr {$cx + 7.9}] [expr {$cy + 0.66}] [expr {$right + 0.13}] [expr {$cy + 0.96}]
            via1 $right [expr {$cy + 0.8}] ntrim
            via1 $right $cy qa
            lappend sense_drains $right
            set qa_pin [list $right $cy]
            set sense_gate_y [expr {$cy + 0.8}]
        } else {
            # diode, the drain strip bridged to the gate pad
            rect metal1 [expr {$cx + 7.9}] [expr {$cy + 0.66}] [expr {$right + 0.115}] [expr {$cy + 0.89}]
            rect metal1 [expr {$right - 0.115}] [expr {$cy + 0.4}] [expr {$right + 0.115}] [expr {$cy + 0.89}]
            via1 $right $cy ntrim
        }
    }
}

# ring straps of the array in metal1, which carry the reference current to vss
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {$row * $unit_height}]
    for {set column 0} {$column < $columns} {incr column} {
        set x1 [expr {$column * $unit_width + 0.35}]
        set x2 [expr {($column + 1) * $unit_width - 0.35}]
        rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    }
    rect metal1 -0.145 [expr {$y - 0.145}] [expr {$array_right + 0.145}] [expr {$y + 0.145}]
}
for {set column 0} {$column <= $columns} {incr column} {
    set x [expr {$column * $unit_width}]
    rect metal1 [expr {$x - 0.145}] 0 [expr {$x + 0.145}] $array_top
}

# ntrim column lines into one bus above the array
set bus_ntrim [expr {$array_top + 0.6}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $unit_width + $unit_width / 2.0 + $strip}]
    set bottom $sense_gate_y
    rect metal2 [expr {$x - 0.16}] [expr {$bottom - 0.13}] [expr {$x + 0.16}] [expr {$bus_ntrim + 0.15}] ntrim
}
# the sense drains joined along the bottom row
rect metal2 [expr {[lindex $sense_drains 0] - 0.16}] [expr {[lindex $qa_pin 1] - 0.15}] \
    [expr {[lindex $sense_drains end] + 0.16}] [expr {[lindex $qa_pin 1] + 0.15}] qa
set first_line [expr {$unit_width / 2.0 + $strip}]
rect metal2 [expr {$first_line - 0.16}] [expr {$bus_ntrim - 0.15}] $array_right [expr {$bus_ntrim + 0.15}] ntrim
pin ntrim $array_right $bus_ntrim

# the rest stands right of the array: the precharge load and transistor rows below, RF and RV above
set xr [expr {$array_right + 1.1}]

# precharge load under the loop row, beside MQS
mos_row pfet $xr 0 0.42 4 {{MQL pg 1 qa vdd}} {qa 0} vdd
set mql_right [expr {$xr + 2 * [lindex $place(MQL) 2]}]
ring_tie vdd $mql_right [expr {[lindex $place(MQL) 1] - 0.5}]
set base 2.9

# loop row: the follower MQC, the diode MN1 and its copies MN2 in common centroid between dummies, then the start-up
set nmos_tracks {pg 1.8 rs 1.2 nb 0.6 vss 0 su -0.6 ntrim -1.2 vdd -1.8}
set x [mos_row nfet $xr $base 4 0.5 {{MQC qa -1 ntrim vdd}} $nmos_tracks vss]
set x [mos_row nfet $x $base 4 1 {
    {nmos_dummy1 vss 1 vss vss}
    {MN2a nb 1 rs pg}
    {MN1a nb 1 nb na}
    {MN1b nb 1 na vss}
    {MN2b nb 1 pg rs}
    {MN2c nb 1 rs pg}
    {MN1d nb 1 vss nc}
    {MN1c nb 1 nc nb}
    {MN2d nb 1 pg rs}
    {nmos_dummy2 vss 1 vss vss}
    {MS2 nb 1 su vss}
} $nmos_tracks vss]
mos_row nfet $x $base 4 0.5 {
    {MS3 su -1 pg vss}
} $nmos_tracks vss
set nmos_y [lindex $place(MN1a) 1]

# series joints of the diode, over the ring between neighbours
foreach {upper lower} {MN1a MN1b MN1c MN1d} {
    set x1 [expr {[lindex $place($upper) 0] + 0.645}]
    set x2 [expr {[lindex $place($lower) 0] - 0.645}]
    if {$x1 > $x2} {
        set x1 [expr {[lindex $place($upper) 0] - 0.645}]
        set x2 [expr {[lindex $place($lower) 0] + 0.645}]
    }
    rect metal1 [expr {$x1 - 0.115}] [expr {$nmos_y - 0.15}] [expr {$x2 + 0.115}] [expr {$nmos_y + 0.15}]
}
ring_tie vss $xr $nmos_y
via1 $array_right $nmos_y vss
pin vss $array_right $nmos_y

# pmos mirror, MP1 and MP2 inside MP3a and MP3b
set pmos_y0 [expr {$base + 6.6}]
mos_row pfet $xr $pmos_y0 8 2 {
    {pmos_dummy1 vdd 1 vdd vdd}
    {MP3a pg 1 ntrim vdd}
    {MP1 pg 1 vdd pg}
    {MP2 pg 1 nb vdd}
    {MP3b pg 1 vdd ntrim}
    {pmos_dummy2 vdd 1 vdd vdd}
} {vdd 2.4 pg 0.8 nb -0.8 ntrim -2.4} vdd
ring_tie vdd $xr [expr {[lindex $place(MP1) 1] + 2.4}]

# ramp coupling capacitor
set x0 [expr {$xr + 21.6}]
mos_row nfet $x0 $pmos_y0 6 6 {{MCS vdd 1 su su}} {su 0} vss
set right [expr {$x0 + 2 * [lindex $place(MCS) 2]}]
ring_tie vss2 $right [expr {[lindex $place(MCS) 1] - 1.0}]

# nbias filter capacitor
set upper_y0 [expr {$base + 16.9}]
mos_row nfet $xr $upper_y0 5 5 {{MC1 nbias 1 vss vss}} {} vss
ring_tie vss $xr [expr {$upper_y0 + 1.3}]
set mc1_right [expr {$xr + 2 * [lindex $place(MC1) 2]}]

# long start-up pull-up, its well clear of the mirror's
set x0 [expr {$mc1_right + 1.0}]
set y0 [expr {$upper_y0 + 1.2}]
mos_row pfet $x0 $y0 0.42 15 {{MSU vss 1 su vdd}} {su 0} vdd
set msu_right [expr {$x0 + 2 * [lindex $place(MSU) 2]}]
ring_tie vdd $msu_right [expr {[lindex $place(MSU) 1] + 0.6}]

# start-up sense pfet
set x0 [expr {$msu_right + 1.85}]
mos_row pfet $x0 $y0 2 2 {{MS1 pg -1 su vdd}} {su 0} vdd
ring_tie vdd $x0 [expr {[lindex $place(MS1) 1] + 0.67}]

# source resistor, one snake
set rs_x0 [expr {$xr + 31.6}]
set rs_y0 [expr {$base + 2.34}]
lassign [device sky130_fd_pr__res_high_po_1p41 RS $rs_x0 $rs_y0 {l 12.225 nx 4 snake 1}] cx cy half_width
set head_y [expr {$rs_y0 + 1.645}]
stack [expr {$cx - 2.835}] $head_y rs
pin rs [expr {$cx - 2.835}] $head_y
stack [expr {$cx + 2.835}] $head_y vss2
pin vss2 [expr {$cx + 2.835}] $head_y
ring_tie vss2 [expr {$cx + $half_width}] 10.0

# RF and RV, heads down towards the rows; every snake's heads sit 1.645 um over its box
set resistor_y0 [expr {$upper_y0 + 2 * [lindex $place(MC1) 3] + 1.0}]
lassign [device sky130_fd_pr__res_high_po_0p35 RF $xr $resistor_y0 {l 28.3 nx 4 snake 1}] cx cy half_width
set head_y [expr {$resistor_y0 + 1.645}]
stack [expr {$cx - 1.245}] $head_y nbias
pin nbias [expr {$cx - 1.245}] $head_y
stack [expr {$cx + 1.245}] $head_y nb
pin nb [expr {$cx + 1.245}] $head_y
ring_tie vss $cx $resistor_y0
set x0 [expr {$cx + $half_width + 1.0}]
lassign [device sky130_fd_pr__res_high_po_0p35 RV $x0 $resistor_y0 {l 27.472 nx 42 snake 1}] cx cy half_width
set head_y [expr {$resistor_y0 + 1.645}]
stack [expr {$cx - 17.015}] $head_y nb
pin nb [expr {$cx - 17.015}] $head_y
stack [expr {$cx + 17.015}] $head_y vss2
pin vss2 [expr {$cx + 17.015}] $head_y
ring_tie vss2 $cx $resistor_y0

# spines in metal3; the ports reach down to the bottom edge
set port_y 0.4
spine nbias [expr {$xr - 0.55}] $port_y
spine vss [expr {$xr + 1.5}] $port_y
spine nb [expr {$xr + 6.0}]
spine pg [expr {$xr + 13.0}]
spine ntrim [expr {$xr + 19.0}] $port_y
spine vdd [expr {$xr + 21.0}] $port_y
spine rs [expr {$xr + 22.5}]
spine su [expr {$xr + 24.5}]
spine vss2 [expr {$xr + 40.6}] $nmos_y

# qa stays within a few um, from MQS across to MQL and up to the gate of MQC
lassign $qa_pin qa_x qa_y
lassign $pins(qa) mql_pin mqc_pin
set gate_x [lindex $mqc_pin 0]
rect metal2 [expr {$qa_x - 0.16}] [expr {$qa_y - 0.15}] [expr {$gate_x + 0.16}] [expr {$qa_y + 0.15}] qa
rect metal2 [expr {$gate_x - 0.16}] $qa_y [expr {$gate_x + 0.16}] [lindex $mqc_pin 1] qa
set spine_x(qa) $qa_x

# the two vss spines meet on the loop row's vss track
rect metal2 $spine_x(vss) [expr {$nmos_y - 0.15}] [expr {$spine_x(vss2) + 0.3}] [expr {$nmos_y + 0.15}] vss
via2 $spine_x(vss2) $nmos_y vss

# spacing between different nets on metal2 and metal3
set spacing [dict create metal2 0.14 metal3 0.3]
set count [llength $shapes]
set clashes 0
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $shapes $i] layer net x1 y1 x2 y2
    set net [string map {vss2 vss} $net]
    set gap [dict get $spacing $layer]
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $shapes $j] other_layer other x3 y3 x4 y4
        set other [string map {vss2 vss} $other]
        if {$other_layer ne $layer || $other eq $net} continue
        if {$x3 < $x2 + $gap - 0.001 && $x1 < $x4 + $gap - 0.001 && $y3 < $y2 + $gap - 0.001 && $y1 < $y4 + $gap - 0.001} {
            puts "clash $layer $net ($x1 $y1 $x2 $y2) $other ($x3 $y3 $x4 $y4)"
            incr clashes
        }
    }
}
puts "clashes: $clashes"
if {$clashes > 0} {
    error "metal2 or metal3 of different nets too close"
}

# ports near the bottom edge, inner nets on their spines for the benches' probes
set index 1
foreach net {vdd vss nbias ntrim} {
    set x $spine_x($net)
    box [grid [expr {$x - 0.1}]] [grid [expr {$port_y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$port_y + 0.1}]]
    label $net c metal3
    port make $index
    incr index
}
foreach net {pg nb su rs} {
    set x $spine_x($net)
    set y [lindex $pins($net) 0 1]
    box [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c metal3
}
box [grid [expr {$qa_x + 0.5}]] [grid [expr {$qa_y - 0.1}]] [grid [expr {$qa_x + 0.7}]] [grid [expr {$qa_y + 0.1}]]
label qa c metal2

select top cell
puts "bounding box: [box values]"
drc on
drc check
drc catchup
puts "drc errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "drc: $why at [lrange [lindex $boxes 0] 0 3] ([llength $boxes])"
}
writeall force
gds write kaytrim_bias.gds
quit -noprompt
