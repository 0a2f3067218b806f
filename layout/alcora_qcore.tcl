# device sizes
set couple_size 9.2
set lag_w 2.85
set lag_l 2.4

# placement; x runs in each core's own frame, growing towards the pair's axis, and the
# cores' centres lie axis from it
set axis 58.5
set core_gap 3.0
set res_gap 0.6
set bridge 4.8
set line 1.6

# rows from the north edge: the gate tracks lie over the middle of the gate capacitors, so that
# each sees the same metal below it, and each tank row, with one path's capacitor and
# resistor, lies 12 um from their centre
set gate_upper -24.75
set gate_lower -29.55
set tank_p_row -15.15
set tank_n_row -39.15

# taps on each core's metal4: tank_p on the fixed capacitor's bottom-plate strip, tank_n on the
# varactor coupling capacitor's top plate, and the gates on the gate capacitors' bottom-plate strips
set tank_tap 20.74
set gate_tap 14.34

# gate that each core's upper and lower track reaches; Q's are swapped against I's,
# which is the cross that makes I lead Q
set gate_tracks {i {p n} q {n p}}

drc off
gds read build/layout/alcora_core.gds
load alcora_qcore

proc snapped {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [snapped [expr {min($x1, $x2)}]]um [snapped [expr {min($y1, $y2)}]]um \
        [snapped [expr {max($x1, $x2)}]]um [snapped [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# centre on the grid first, so that a contact keeps its full size
proc square {layer x y size} {
    set x [snapped $x]
    set y [snapped $y]
    rect $layer [expr {$x - $size / 2.0}] [expr {$y - $size / 2.0}] \
        [expr {$x + $size / 2.0}] [expr {$y + $size / 2.0}]
}

# cut, lower layer and pad, upper layer and pad
set cuts {
    via1 {0.26 m1 0.32 m2 0.32}
    via2 {0.28 m2 0.40 m3 0.40}
    via3 {0.32 m3 0.50 m4 0.40}
    via4 {1.18 m4 1.18 m5 1.60}
}

proc via {cut x y} {
    lassign [dict get $::cuts $cut] size lower lowpad upper uppad
    square $lower $x $y $lowpad
    square $upper $x $y $uppad
    square $cut $x $y $size
}

proc pin {name layer x y} {
    square $layer $x $y 0.2
    box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    label $name c $layer
}

# x of a core's own frame in the pair's frame: I on the left, Q mirrored on the right
proc across {side x} { expr {$side * ($::axis - $x)} }

proc half_hwire {side layer y x1 x2 {width 0.4}} {
    hwire $layer $y [across $side $x1] [across $side $x2] $width
}

proc half_via {side cut x y} { via $cut [across $side $x] $y }

# instance centred at (x, y) of the pair's frame, turned by the given commands
proc place_at {name x y turns} {
    select cell $name
    foreach turn $turns { eval $turn }
    set b [box values]
    set width [magic::i2u [expr {[lindex $b 2] - [lindex $b 0]}]]
    set height [magic::i2u [expr {[lindex $b 3] - [lindex $b 1]}]]
    move to [snapped [expr {$x - $width / 2.0}]]um [snapped [expr {$y - $height / 2.0}]]um
    select clear
}

proc device {name x y turns generator args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$args
    place_at $name $x $y $turns
}

# cores, north edges on y = 0
box 0 0 0 0
getcell alcora_core
identify xcore_i
select cell xcore_i
set b [box values]
set core_half [expr {[magic::i2u [expr {[lindex $b 2] - [lindex $b 0]}]] / 2.0}]
set core_height [magic::i2u [expr {[lindex $b 3] - [lindex $b 1]}]]
select clear
place_at xcore_i -$axis [expr {-$core_height / 2.0}] {}
box 0 0 0 0
getcell alcora_core
identify xcore_q
place_at xcore_q $axis [expr {-$core_height / 2.0}] {sideways}
set south [expr {-$core_height}]

# generator offsets: a MIM's bottom plate reaches 0.93 um past its top plate's size, a via
# 0.5 um inside the top plate's edge on the core's side lands clear of the bottom-plate strip,
# and the turned resistor's contacts lie 0.9975 um beyond either end of its body
set mim_half [expr {$couple_size / 2.0 + 0.93}]
set mim_x [expr {$core_half + $core_gap + $mim_half}]
set landing [expr {$mim_x - $couple_size / 2.0 + 0.5}]
set terminal [expr {$lag_l / 2.0 + 0.9975}]

# capacitor, resistor and the tap of each path out of a core
foreach side {-1 1} core {i q} other {q i} {
    set flip [expr {$side > 0 ? "sideways" : ""}]
    lassign [dict get $gate_tracks $other] upper_gate lower_gate
    foreach row [list $tank_p_row $tank_n_row] gate [list $upper_gate $lower_gate] {
        set path $other$gate
        device xcouple_$path [across $side $mim_x] $row $flip cap_mim_m3_1 w $couple_size l $couple_size
        device xlag_$path 0 $row {{clockwise 90}} res_high_po_2p85 w $lag_w l $lag_l
        select cell xlag_$path
        set b [box values]
        set res_half [expr {[magic::i2u [expr {[lindex $b 2] - [lindex $b 0]}]] / 2.0}]
        select clear
        set res_x [expr {$mim_x + $mim_half + $res_gap + $res_half}]
        place_at xlag_$path [across $side $res_x] $row {}

        # tank line from the core's tap to the top plate
        half_hwire $side m5 $row [expr {$tank_tap - $line / 2.0}] [expr {$landing + $line / 2.0}] $line
        half_via $side via4 $tank_tap $row
        half_via $side via4 $landing $row

        # bottom plate to the resistor, resistor up to the gate line
        set inner [expr {$res_x - $terminal}]
        set outer [expr {$res_x + $terminal}]
        half_hwire $side m3 $row [expr {$mim_x + $mim_half - 0.5}] $inner 0.5
        half_via $side via2 $inner $row
        half_via $side via1 $inner $row
        foreach cut {via1 via2 via3 via4} { half_via $side $cut $outer $row }
        pin couple_$path m3 [across $side [expr {$inner - 0.5}]] $row
    }
    set out_x [expr {$res_x + $terminal}]

    # gate lines across the whole core, so that each sees the same metal below it on the
    # tank_p side as on the tank_n side, with a tap on its own gate
    lassign [dict get $gate_tracks $core] upper_gate lower_gate
    foreach track [list $gate_upper $gate_lower] gate [list $upper_gate $lower_gate] {
        half_hwire $side m5 $track -$core_half $core_half $line
        half_via $side via4 [expr {$gate eq "p" ? $gate_tap : -$gate_tap}] $track
        pin ${core}_gate_$gate m5 [across $side [expr {$core_half + 1.0}]] $track
    }
}

# crossovers on the axis, one for each pair of tracks: the line from the upper left steps down
# on metal5, and the line from the lower left bridges over to the upper right on metal4, passing
# under the step at right angles halfway up, so that each path keeps the same length and the
# two lines, which belong to different cores, couple as little as they can. The lines of a
# core's gates cross to the other core's rows here.
proc crossover {upper lower} {
    set d $::bridge
    set half [expr {$::line / 2.0}]
    set middle [expr {($upper + $lower) / 2.0}]
    vwire m5 0 [expr {$lower - $half}] [expr {$upper + $half}] $::line
    via via4 -$d $lower
    vwire m4 -$d $lower $middle 0.6
    hwire m4 $middle -$d $d 0.6
    vwire m4 $d $middle $upper 0.6
    via via4 $d $upper
}
set edge [expr {$axis - $core_half}]
set out [expr {$axis - $out_x}]
foreach upper [list $tank_p_row $gate_lower] lower [list $gate_upper $tank_n_row] {
    set upper_reach [expr {$upper == $tank_p_row ? $out : $edge}]
    set lower_reach [expr {$lower == $tank_n_row ? $out : $edge}]
    crossover $upper $lower
    hwire m5 $upper -$upper_reach 0 $line
    hwire m5 $lower 0 $lower_reach $line
    hwire m5 $lower -$lower_reach -$bridge $line
    hwire m5 $upper $bridge $upper_reach $line
}

# gate bias and ground joined below the cores, from the cores' own tracks
set vgate_y [expr {$south - 1.05}]
set vss_y [expr {$south - 2.05}]
foreach side {-1 1} {
    vwire m3 [across $side 3.0] [expr {$vgate_y - 0.2}] $south
    vwire m1 [across $side 0] [expr {$vss_y - 0.2}] $south
}
hwire m3 $vgate_y [expr {[across -1 3.0] - 0.2}] [expr {[across 1 3.0] + 0.2}]
hwire m1 $vss_y [expr {[across -1 0] - 0.2}] [expr {[across 1 0] + 0.2}]

# ports, on the cores' own pins
foreach side {-1 1} core {i q} {
    foreach {name layer x y} {
        tank_p m4 -8 -0.2  tank_n m4 8 -0.2  src_p m3 -8 -0.8  src_n m3 8 -0.8
        drive0 m3 -3.0 south  drive1 m3 -3.8 south  drive2 m3 -4.6 south
        vvar m3 3.8 south  tune m3 4.6 south  bias0 m3 5.4 south  bias1 m3 6.2 south  bias2 m3 7.0 south
    } {
        if {$y eq "south"} { set y [expr {$south + 0.3}] }
        pin ${core}_$name $layer [across $side $x] $y
    }
}
pin vgate m3 0 $vgate_y
pin vss m1 0 $vss_y

select top cell
file mkdir build/layout
gds write build/layout/alcora_qcore.gds
quit -noprompt
