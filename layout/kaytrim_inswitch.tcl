set cell kaytrim_inswitch
load $cell
units internal
snap internal

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# place a generated device with its own origin at cx cy
proc device {generator name params cx cy mirror} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$params
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    if {$mirror} {
        sideways
    }
    set placed [instance list abutment $name]
    set x0 [expr {([lindex $placed 0] + [lindex $placed 2] - [lindex $fixed 0] - [lindex $fixed 2]) / 2.0 * 0.005}]
    set y0 [expr {([lindex $placed 1] - [lindex $fixed 1]) * 0.005}]
    move e [um [expr {$cx - $x0}]]
    move n [um [expr {$cy - $y0}]]
    select clear
}

# pfet 20/0.35, gate contact on top, vias on the middle of its ring's top
set pfet [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults]
dict set pfet w 20
dict set pfet l 0.35
dict set pfet botc 0
dict set pfet viagt 50

# nfet 2/0.15, gate contact at the bottom, vias on the middle of its ring's bottom
set nfet [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set nfet w 2
dict set nfet l 0.15
dict set nfet topc 0
dict set nfet viagb 50

# left gate on inp, right gate on inn, rings shared on the axis
set xp 0.89
set xn 0.79
set yp 13.1
set yn 0.0
device sky130_fd_pr__pfet_01v8_lvt M2 $pfet -$xp $yp 0
device sky130_fd_pr__pfet_01v8_lvt M4 $pfet $xp $yp 1
device sky130_fd_pr__nfet_01v8 M1 $nfet -$xn $yn 0
device sky130_fd_pr__nfet_01v8 M3 $nfet $xn $yn 1

# The wires below sit on the generators' strips and pads for exactly these sizes and
# contact options. Changing w, l, topc or botc moves those, so redraw the wires too.

# vcm plate over the inner strips, on the axis
rect metal1 -0.685 [expr {$yn - 0.845}] 0.685 [expr {$yp + 9.82}]

# inp and inn from the outer pfet strip to the outer nfet strip
set jog_bottom [expr {$yn + 0.5}]
set jog_top [expr {$yp - 9.5}]
rect metal1 -1.325 $jog_bottom -0.895 $jog_top
rect metal1 0.895 $jog_bottom 1.325 $jog_top

# gates
set cal_b_bottom [expr {$yp + 10.025}]
set cal_b_top [expr {$yp + 10.255}]
set cal_bottom [expr {$yn - 1.235}]
set cal_top [expr {$yn - 1.005}]
rect metal1 -1.045 $cal_b_bottom 1.045 $cal_b_top
rect metal1 -0.935 $cal_bottom 0.935 $cal_top

# taps
set vdd_bottom [expr {$yp + 10.54}]
set vdd_top [expr {$yp + 10.77}]
set vss_bottom [expr {$yn - 1.745}]
set vss_top [expr {$yn - 1.515}]
rect metal1 -1.755 $vdd_bottom 1.755 $vdd_top
rect metal1 -1.555 $vss_bottom 1.555 $vss_top

# ports
set ymid [expr {($jog_bottom + $jog_top) / 2.0}]
pin inp metal1 -1.325 [expr {$ymid - 0.2}] -0.895 [expr {$ymid + 0.2}] 1
pin inn metal1 0.895 [expr {$ymid - 0.2}] 1.325 [expr {$ymid + 0.2}] 2
pin vcm metal1 -0.3 [expr {$ymid - 0.2}] 0.3 [expr {$ymid + 0.2}] 3
pin cal metal1 -0.3 $cal_bottom 0.3 $cal_top 4
pin cal_b metal1 -0.3 $cal_b_bottom 0.3 $cal_b_top 5
pin vdd metal1 -0.3 $vdd_bottom 0.3 $vdd_top 6
pin vss metal1 -0.3 $vss_bottom 0.3 $vss_top 7

select top cell
drc check
drc catchup
puts "drc count [drc list count total]"
writeall force
gds write $cell
quit -noprompt
