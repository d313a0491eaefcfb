# kaytrim_core: the five drawn cells placed as doc/floorplan_core.rst plans them, and the straps
# between them. Run in build/layout after the five cell scripts, whose .mag files it places.
drc off
snap internal
file delete -force kaytrim_core.mag kaytrim_core.lef
load kaytrim_core
cellname delete (UNNAMED)
box 0 0 0 0

# places are in um from the lower left corner of the core, magic's internal grid is 5 nm
proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a wire of the given width through a list of points, each bend squared off by half the width
proc wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Magic's contacts include the kit's least enclosure, and the pads here add the rest. A via3 that
# lands on a cell's own metal3 line adds no metal3, because the line holds the extra enclosure along
# its length and the latch's tracks are only 0.31 um apart.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.25
    square via2 $x $y 0.14
}

proc via3 {x y {pad 1}} {
    if {$pad} {
        square metal3 $x $y 0.25
    }
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

# via4 is drawn with its metal4, and metal5 keeps 0.12 um around it
proc via4 {x y} {
    square metal5 $x $y 0.72
    square via4 $x $y 0.59
}

# a stack from the named metal up to metal5
proc stack {from x y} {
    set levels {metal1 metal2 metal3 metal4}
    for {set i [lsearch $levels $from]} {$i < 4} {incr i} {
        via[expr {$i + 1}] $x $y
    }
}

# a port label on a small piece of the metal that carries it
proc pin {name index layer x y} {
    square $layer $x $y 0.1
    box [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# Each cell is placed by its own origin, so that the lower left corner of its bounding box lands on
# the floorplan's place. The preamplifier is turned 180 degrees, which brings its outputs and inputs
# to its upper right corner and its nbias pin to its left edge.
proc place {cell name orientation x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell $orientation child 0 0 parent [grid $x] [grid $y]
    identify $name
}
place kaytrim_inswitch xswitch 0 16.545 1.84
place kaytrim_preamp xpre 180 57.02 45.98
place kaytrim_latch xlatch 0 77.555 36.115
place kaytrim_trimdac xdac 0 0.21 47.80
place kaytrim_bias xbias 0 0.21 110.955

# Supplies. Two metal5 trunks of the core's full height, vss on the left edge and vdd on the right,
# so that every spur of one net runs away from the other net's trunk and no two cross. No cell holds
# metal5, so the spurs run straight over the cells. The core draws about 0.1 mA, so the spurs take
# the kit's least metal5 width, 1.6 um, and the trunks twice that, room for the via4s of the ntrim
# shields' ties side by side; the current sets neither.
set vss_x 2.4
set vdd_x 92.26
rect metal5 [expr {$vss_x - 1.6}] 0 [expr {$vss_x + 1.6}] 167.965
rect metal5 [expr {$vdd_x - 1.6}] 0 [expr {$vdd_x + 1.6}] 167.965

# a spur of metal5 1.6 um wide between two via4 centres, reaching past each via's own metal5
proc spur {y x1 x2} {
    rect metal5 [expr {min($x1, $x2) - 0.8}] [expr {$y - 0.8}] [expr {max($x1, $x2) + 0.8}] [expr {$y + 0.8}]
}

# input switches: vss rail out to the left edge, vdd rail out to the left of the switches
rect metal1 1.9 0.095 15.2 0.325
rect metal1 2.27 0.095 2.53 0.9
stack metal1 $vss_x 0.9
rect metal1 10.37 25.48 14.9 25.71
rect metal1 10.37 25.48 10.63 26.9
stack metal1 10.5 26.9
spur 26.9 10.5 $vdd_x

# preamplifier: vdd from its metal2 rail at the right edge, on the same spur; vss from its metal3 line
rect metal2 57.2 26.745 59.2 27.045
stack metal2 59.0 26.9
via3 45.4 43.5 0
via4 45.4 43.5
spur 43.5 $vss_x 45.4

# latch: both metal1 rails out to its left
rect metal1 58.9 36.0 60.8 36.23
stack metal1 59.4 36.115
spur 36.115 $vss_x 59.4
rect metal1 58.9 45.81 60.8 46.04
stack metal1 59.4 45.925

# trim dac: vss from the ring's bottom bar, vdd from the switch band's metal4 vdd line, which comes
# down to the cell's bottom edge; the latch's vdd and the dac's vdd share one metal5 plate
rect metal1 2.27 47.29 2.53 47.8
stack metal1 $vss_x 47.45
via4 82.16 48.3
rect metal5 58.68 45.125 [expr {$vdd_x + 1.6}] 49.1

# bias: vss and vdd from their metal3 lines at the cell's bottom edge
via3 55.1 112.0 0
via4 55.1 112.0
spur 112.0 $vss_x 55.1
via3 74.6 114.5 0
via4 74.6 114.5
spur 114.5 74.6 $vdd_x

# prep and pren: one pair of metal4 lines 0.4 um wide and 0.4 um apart, with a vss line on each side
# at the same spacing. They leave the preamplifier's output lines downward, run right under the latch
# and turn up beside each other through the latch's inputs and channel B into the dac's output lines,
# so prep stays on the inside of both turns and neither line crosses the other. From the preamplifier
# to the dac prep is 59.6 um long and pren 59.1 um. pren turns off to the latch's inn, 5 um right of
# inp, in an arm of 4.3 um over the latch's tracks; prep carries a dead-end arm of the same length to
# the left at the same height, so that both lines see the same load and the same clk track beside them.
via3 49.4 25.6 0
wire metal4 0.4 {49.4 25.6 49.4 24.0 74.96 24.0 74.96 56.395}
via3 74.96 38.715 0
via3 48.6 26.3 0
wire metal4 0.4 {48.6 26.3 48.6 23.2 75.76 23.2 75.76 51.995}
wire metal4 0.4 {75.76 38.715 80.055 38.715}
via3 80.055 38.715 0
wire metal4 0.4 {74.96 38.715 70.665 38.715}

# The shields close round the pair's ends at the preamplifier, and each steps round the end of its
# line's arm at the latch, so that it stays one piece. Both reach the vss trunk through one spur under
# the pair.
wire metal4 0.4 {74.16 56.395 74.16 39.415 69.82 39.415 69.82 38.015 74.16 38.015 74.16 24.8 50.2 24.8 50.2 27.2 47.8 27.2 47.8 22.4 76.56 22.4 76.56 38.015
    80.9 38.015 80.9 39.415 76.56 39.415 76.56 51.995}
via4 55.0 22.0
spur 22.0 $vss_x 55.0

# clk on metal4 from the core's bottom edge straight up into the latch's clk track, from below and
# from the side away from the preamplifier, 3.1 um from the end of pren's arm at the latch, with the
# outer shield between them, and over 60 um from nbias and ntrim
wire metal4 0.4 {83.6 0.2 83.6 39.365}
via3 83.6 39.365 0

# nbias on metal4: from the bias's line left along the bias's bottom row, down over the dac's left
# ring column, which holds no metal4, and across the free left column to the preamplifier's nbias
# pin, with a vss line on each side tied to the bias's vss at its right end
via3 53.05 112.5 0
wire metal4 0.4 {53.05 112.5 9.0 112.5 9.0 40.865 19.2 40.865}
via3 19.2 40.865
via2 19.2 40.865
rect metal2 19.0 40.715 20.2 41.015
wire metal4 0.4 {19.6 40.065 8.2 40.065 8.2 113.3 55.1 113.3 55.1 111.7 9.8 111.7 9.8 41.665 19.6 41.665}

# ntrim on metal3: down from the bias's line through channel A, left along the dac's top dummy row,
# which holds no metal3, and down onto the top of the dac's ntrim spine, with a vss line on each side
# in the same row; each shield reaches the vss trunk at its left end
wire metal3 0.4 {72.6 111.5 72.6 108.0 1.925 108.0 1.925 106.5}
wire metal3 0.4 {71.8 110.9 71.8 108.8 1.4 108.8}
wire metal3 0.4 {73.4 110.9 73.4 107.2 2.65 107.2}
via3 2.4 108.8
via4 2.4 108.8
via3 3.1 107.2
via4 3.1 107.2

# inputs: inp and inn leave the switches' metal1 strips on metal2, outwards on each side, and rise on
# metal4 from the core's bottom edge to the preamplifier's input lines, inp to the left of inn and
# above it, so that they never cross; vcm and cal come down to the bottom edge on metal2, cal_b on
# metal3
proc input_line {strip_x y riser_x top_y line_x} {
    via1 $strip_x $y
    wire metal2 0.3 [list $strip_x $y $riser_x $y]
    via2 $riser_x $y
    via3 $riser_x $y
    wire metal4 0.4 [list $riser_x 0.2 $riser_x $top_y $line_x $top_y]
    via3 $line_x $top_y 0
}
input_line 15.435 8.0 12.0 37.8 47.8
input_line 17.655 10.0 19.3 37.0 47.0
via1 16.545 3.0
wire metal2 0.3 {16.545 3.0 16.545 0.15}
rect metal1 12.85 0.605 15.7 0.835
via1 13.0 0.72
wire metal2 0.3 {13.0 0.72 13.0 0.15}
rect metal1 13.6 24.965 15.6 25.195
via1 13.9 25.08
via2 13.9 25.08
wire metal3 0.4 {13.9 25.08 13.9 0.2}

# ports in the order of spice/kaytrim_core.spice; the ones that the calibration logic drives or reads
# stay where they land in their cells: the trim bits and round on the dac's metal2 gate lines,
# outp and outn on the latch's metal3 tracks
pin vdd 1 metal5 $vdd_x 0.9
pin vss 2 metal5 $vss_x 2.2
pin inp 3 metal4 12.0 0.3
pin inn 4 metal4 19.3 0.3
pin vcm 5 metal2 16.545 0.3
pin clk 6 metal4 83.6 0.3
pin cal 7 metal2 13.0 0.3
pin cal_b 8 metal3 13.9 0.3
set index 9
foreach net {trim0 trim1 trim2 trim3 trim4 trim5 round} {
    pin $net $index metal2 89.11 [expr {77.99 - 4.4 * ($index - 9)}]
    incr index
}
pin outp 16 metal3 64.555 43.265
pin outn 17 metal3 65.055 43.915

select top cell
puts "bounding box: [box values]"
drc on
drc check
drc catchup
puts "drc errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "drc: $why at [lrange [lindex $boxes 0] 0 3] ([llength $boxes])"
}
save kaytrim_core
gds write kaytrim_core.gds
lef write kaytrim_core.lef
quit -noprompt
