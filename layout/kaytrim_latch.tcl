# coordinates are in 5 nm grid units

proc um {value} {
    return [format %.3fum [expr {$value / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name index layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# load would read the last run's cell and draw over it
file delete -force kaytrim_latch.mag
load kaytrim_latch
cellname delete (UNNAMED)
box 0 0 0 0

# the nmos row sits on the vss rail at y 0 and the pmos row hangs from the vdd rail
set pitch 500
set offset 40
set pmos_top 1962

# tracks on metal3, bottom to top
# la and lb both cross the axis, so they run side by side between two clk tracks
set track_base 130
set track_pitch 130
set tracks [dict create \
    na 0 nb 0 xa 1 xb 1 tail 2 inp 3 inn 3 clk {4 7} la 5 lb 6 \
    ra 8 rb 8 ta 9 tb 9 outp 10 outn 11]

proc track_y {index} {
    global track_base track_pitch
    return [expr {$track_base + $index * $track_pitch}]
}

# name, type, w, l, row slot, left terminal, gate, right terminal
# the inn half mirrors the inp half about x 0, the tail sits on the axis
set devices {
    M15 nfet_01v8 1   0.15 -6 vss  ta   na
    M14 nfet_01v8 1   0.15 -5 outp outn na
    M23 nfet_01v8 1   0.15 -4 vss  ra   ta
    M21 nfet_01v8 0.5 0.15 -3 vss  la   ra
    M4  nfet_01v8 2   0.3  -2 la   lb   xa
    M2  nfet_01v8 4   0.3  -1 xa   inp  tail
    M1  nfet_01v8 3   0.15  0 tail clk  vss
    M3  nfet_01v8 4   0.3   1 tail inn  xb
    M5  nfet_01v8 2   0.3   2 xb   la   lb
    M25 nfet_01v8 0.5 0.15  3 rb   lb   vss
    M27 nfet_01v8 1   0.15  4 tb   rb   vss
    M18 nfet_01v8 1   0.15  5 nb   outp outn
    M19 nfet_01v8 1   0.15  6 nb   tb   vss
    M12 pfet_01v8 1   0.15 -7 outp ta   vdd
    M13 pfet_01v8 1   0.15 -6 outp outn vdd
    M22 pfet_01v8 1   0.15 -5 ta   ra   vdd
    M20 pfet_01v8 1   0.15 -4 ra   la   vdd
    M8  pfet_01v8 0.5 0.15 -3 la   clk  vdd
    M6  pfet_01v8 2   0.3  -2 la   lb   vdd
    M10 pfet_01v8 0.5 0.15 -1 xa   clk  vdd
    M11 pfet_01v8 0.5 0.15  0 vdd  clk  xb
    M7  pfet_01v8 2   0.3   1 vdd  la   lb
    M9  pfet_01v8 0.5 0.15  2 vdd  clk  lb
    M24 pfet_01v8 1   0.15  3 vdd  lb   rb
    M26 pfet_01v8 1   0.15  4 vdd  rb   tb
    M17 pfet_01v8 1   0.15  5 vdd  outp outn
    M16 pfet_01v8 1   0.15  6 vdd  tb   outn
}

# columns of each net, as {x terminal_y} pairs for the metal2 risers
set columns [dict create]
set left_edge 0
set right_edge 0
set well_bottom $pmos_top

foreach {name type w l slot left gate right} $devices {
    set half_l [expr {round($l * 100)}]
    set width [expr {round($w * 200)}]
    set half_frame [expr {$half_l + 143}]
    if {$type eq "nfet_01v8"} {
        set xc [expr {$slot * $pitch}]
        set bottom 0
        set top [expr {$width + 252}]
        set extra {botc 0 viagb 100}
    } else {
        if {$slot < 0} {
            set xc [expr {($slot * 2 + 1) * $pitch / 2 + $offset}]
        } else {
            set xc [expr {($slot * 2 + 1) * $pitch / 2 - $offset}]
        }
        set top $pmos_top
        set bottom [expr {$pmos_top - $width - 262}]
        set extra {topc 0 viagt 100}
        set well_bottom [expr {min($well_bottom, $bottom - 53)}]
    }

    box [um [expr {$xc - $half_frame}]] [um $bottom] [um [expr {$xc - $half_frame}]] [um $bottom]
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    foreach {key value} $extra {dict set params $key $value}
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params

    # the generator's frame must be where the wiring expects it
    select cell $name
    set placed [box values]
    if {[lindex $placed 1] != $bottom - 53 || [lindex $placed 3] != $top + 53} {
        error "$name placed at $placed, expected y $bottom to $top"
    }
    select clear
    set left_edge [expr {min($left_edge, [lindex $placed 0])}]
    set right_edge [expr {max($right_edge, [lindex $placed 2])}]

    # gate contact out past the guard ring
    if {$type eq "nfet_01v8"} {
        rect metal1 [expr {$xc - 26}] [expr {$top - 110}] [expr {$xc + 26}] [expr {$top + 94}]
        rect via1 [expr {$xc - 26}] [expr {$top + 30}] [expr {$xc + 26}] [expr {$top + 82}]
        dict lappend columns $gate [list $xc [expr {$top + 56}]]
        set strip_y [expr {$bottom + 95 + $width / 2}]
        set rail vss
    } else {
        rect metal1 [expr {$xc - 26}] [expr {$bottom - 94}] [expr {$xc + 26}] [expr {$bottom + 110}]
        rect via1 [expr {$xc - 26}] [expr {$bottom - 82}] [expr {$xc + 26}] [expr {$bottom - 30}]
        dict lappend columns $gate [list $xc [expr {$bottom - 56}]]
        set strip_y [expr {$top - 95 - $width / 2}]
        set rail vdd
    }

    # sources on a rail join the guard ring in local interconnect, the rest jog out to a via
    foreach side {-1 1} net [list $left $right] {
        if {$net eq $rail} {
            set inner [expr {$xc + $side * ($half_l + 12)}]
            set outer [expr {$xc + $side * ($half_l + 160)}]
            rect locali [expr {min($inner, $outer)}] [expr {$strip_y - 20}] \
                [expr {max($inner, $outer)}] [expr {$strip_y + 20}]
        } else {
            set inner [expr {$xc + $side * ($half_l + 6)}]
            set outer [expr {$xc + $side * 132}]
            rect metal1 [expr {min($inner, $outer)}] [expr {$strip_y - 32}] \
                [expr {max($inner, $outer)}] [expr {$strip_y + 32}]
            set via_x [expr {$xc + $side * 100}]
            rect via1 [expr {$via_x - 26}] [expr {$strip_y - 26}] [expr {$via_x + 26}] [expr {$strip_y + 26}]
            dict lappend columns $net [list $via_x $strip_y]
        }
    }
}

# one nwell over the whole pmos row
rect nwell $left_edge $well_bottom $right_edge [expr {$pmos_top + 53}]

# rails over the guard ring bars
rect metal1 [expr {$left_edge + 53}] -23 [expr {$right_edge - 53}] 23
rect metal1 [expr {$left_edge + 53}] [expr {$pmos_top - 23}] [expr {$right_edge - 53}] [expr {$pmos_top + 23}]

# metal2 risers from each terminal to its net's tracks, metal3 tracks along
dict for {net points} $columns {
    set ys [lmap index [dict get $tracks $net] {track_y $index}]
    set xs [lmap point $points {lindex $point 0}]
    foreach point $points {
        lassign $point x y
        rect metal2 [expr {$x - 28}] [expr {[tcl::mathfunc::min $y {*}$ys] - 48}] \
            [expr {$x + 28}] [expr {[tcl::mathfunc::max $y {*}$ys] + 48}]
        foreach track_y $ys {
            rect via2 [expr {$x - 28}] [expr {$track_y - 28}] [expr {$x + 28}] [expr {$track_y + 28}]
        }
    }

    # a lone riser still needs the minimum metal3 area
    set reach [expr {[llength $xs] > 1 ? 70 : 200}]
    foreach track_y $ys {
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - $reach}] [expr {$track_y - 34}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $reach}] [expr {$track_y + 34}]
    }
}

# ports in the schematic's order
set rail_x [expr {$left_edge + 100}]
pin vdd 1 metal1 $rail_x [expr {$pmos_top - 20}] [expr {$rail_x + 40}] [expr {$pmos_top + 20}]
pin vss 2 metal1 $rail_x -20 [expr {$rail_x + 40}] 20
set index 3
foreach net {inp inn clk outp outn} {
    set x [lindex [dict get $columns $net] 0 0]
    set track_y [track_y [lindex [dict get $tracks $net] 0]]
    pin $net $index metal3 [expr {$x - 20}] [expr {$track_y - 20}] [expr {$x + 20}] [expr {$track_y + 20}]
    incr index
}

select top cell
drc check
drc catchup
puts "drc errors: [drc list count total]"
puts "bounding box: [box values]"

writeall force
gds write kaytrim_latch.gds
quit -noprompt
