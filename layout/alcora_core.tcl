# device sizes
set cc_size 14.0
set fixed_size 7.6
set couple_size 16.5
set unit_size 5.95
set pair_w 5.0
set pair_l 0.25
set pair_nf 5
set var_w 12.0
set var_l 0.5
set var_nf 4
set switch_w 8.0
set switch_l 0.15
set switch_nf 3
set gate_res_l 3.1
set var_res_segments 2
set var_res_pad 5.065
set bias_res_l 200.0
set bias_res_segments 22

# generator pitches for these lengths
set pair_pitch 0.54
set switch_pitch 0.48
set var_pitch 0.79
set snake_pitch 0.83

# placement
set edge_to_pair 5.0
set axis_gap 1.0
set column_gap 1.2
set row_gap 0.6

drc off
load alcora_core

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

proc square {layer x y size} {
    rect $layer [expr {$x - $size / 2.0}] [expr {$y - $size / 2.0}] \
        [expr {$x + $size / 2.0}] [expr {$y + $size / 2.0}]
}

# cut, lower layer and pad, upper layer and pad; a lone metal3 pad under
# a via3 is 0.5 um wide to meet the 0.24 um2 minimum area
set cuts {
    mcon {0.17 li 0.17 m1 0.29}
    via1 {0.26 m1 0.32 m2 0.32}
    via2 {0.28 m2 0.40 m3 0.40}
    via3 {0.32 m3 0.50 m4 0.40}
}

proc via {cut x y} {
    lassign [dict get $::cuts $cut] size lower lowpad upper uppad
    square $lower $x $y $lowpad
    square $upper $x $y $uppad
    square $cut $x $y $size
}

proc stack {from to x y} {
    set order {mcon via1 via2 via3}
    foreach cut [lrange $order [lsearch $order $from] [lsearch $order $to]] {
        via $cut $x $y
    }
}

# two lines that trade places at x = 0: the left upper one steps down on metal2 and
# the left lower one bridges over it on metal3
proc crossover {upper lower reach width} {
    hwire m2 $upper -$reach 0 $width
    vwire m2 0 $lower $upper
    hwire m2 $lower 0 $reach $width
    hwire m2 $lower -$reach -0.6 $width
    via via2 -0.6 $lower
    vwire m3 -0.6 $lower [expr {$upper + 0.2}]
    hwire m3 $upper -0.6 0.6
    via via2 0.6 $upper
    hwire m2 $upper 0.6 $reach $width
}

proc pin {name layer x y} {
    box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    label $name c $layer
}

# device centred at (x, y), mirrored left to right when flip is 1
proc place {name x y flip generator args} {
    box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$args
    select cell $name
    if {$flip} { sideways }
    set b [box values]
    set width [magic::i2u [expr {[lindex $b 2] - [lindex $b 0]}]]
    set height [magic::i2u [expr {[lindex $b 3] - [lindex $b 1]}]]
    move to [snapped [expr {$x - $width / 2.0}]]um [snapped [expr {$y - $height / 2.0}]]um
    select clear
}

proc mim {name size x y flip} {
    place $name $x $y $flip cap_mim_m3_1 w $size l $size
}

# half width and half height of a MIM's bottom plate, and the x of a via2 on its inner strip
proc mim_half {size} { expr {$size / 2.0 + 0.93} }
proc mim_half_y {size} { expr {$size / 2.0 + 0.2} }
proc mim_strip {size} { expr {$size / 2.0 + 0.2} }

# magic extracts an even snake of n segments of length l as n * l + 0.13 * (n - 1) - 4.16,
# so the segment length is set from the total that the schematic asks for, on a 0.01 um
# grid because the generator rounds a finer length up
proc snake_l {total segments} {
    expr {floor(($total + 4.16 - 0.13 * ($segments - 1)) / $segments * 100.0) / 100.0}
}
proc snake_width {segments} { expr {($segments - 1) * $::snake_pitch + 1.9} }
proc snake_height {l} { expr {$l + 1.55} }

# two short segments miss that rule; 4.425 um extracts as the 5 um that the schematic holds
set var_res_seg 4.425
set bias_res_seg [snake_l $bias_res_l $bias_res_segments]
set bias_res_width [snake_width $bias_res_segments]
set bias_res_height [snake_height $bias_res_seg]
set var_res_width [snake_width $var_res_segments]

# half width of the cell, set by a bank row
set switch_half [expr {$switch_nf * $switch_pitch / 2.0 + 0.78}]
set half [expr {$switch_half + 0.5 + $bias_res_width + 0.8 + 2 * [mim_half $unit_size]}]

# mirrored about x = 0, tank_p on the left; the transformer is on the north edge (y = 0)

# pair row, A is xpair_p and B is xpair_n, split at the axis for the crossovers
set pair_y [expr {-$edge_to_pair}]
set ring [expr {$pair_nf * $pair_pitch / 2.0 + 0.57}]
set order {A B B A B A A B}

# lines of each half from the top, own being p on the left and n on the right
set src_own [expr {$pair_y + 1.8}]
set src_other [expr {$pair_y + 0.6}]
set tank_own [expr {$pair_y - 0.6}]
set tank_other [expr {$pair_y - 1.8}]
set gate_own [expr {$pair_y - $pair_w / 2.0 - 1.45}]
set gate_other [expr {$gate_own - 0.8}]
set pad_y [expr {$pair_w / 2.0 + 0.275}]

for {set i 0} {$i < 8} {incr i} {
    set flip [expr {$i >= 4}]
    set sign [expr {$flip ? -1 : 1}]
    set x [expr {(2 * $i - 7) * $ring - $sign * $axis_gap / 2.0}]
    place pair$i $x $pair_y $flip nfet_01v8_lvt w $pair_w l $pair_l nf $pair_nf
    if {([lindex $order $i] eq "A") != $flip} {
        lassign [list $src_own $tank_own $gate_own] source drain gate
    } else {
        lassign [list $src_other $tank_other $gate_other] source drain gate
    }
    for {set j 0} {$j <= $pair_nf} {incr j} {
        set strip [expr {$x + $sign * ($j - $pair_nf / 2.0) * $pair_pitch}]
        via via1 $strip [expr {$j % 2 ? $drain : $source}]
    }
    # poly contacts alternate top and bottom below l = 0.26, so both gate bars
    # are joined by a side line on the instance's outer side
    set side [expr {$x - $sign * 1.75}]
    set far [expr {$x + $sign * ($pair_nf / 2.0 * $pair_pitch + 0.115)}]
    hwire m1 [expr {$pair_y + $pad_y}] [expr {$side - 0.09 * $sign}] $far 0.23
    hwire m1 [expr {$pair_y - $pad_y}] [expr {$side - 0.09 * $sign}] $far 0.23
    vwire m1 $side [expr {$pair_y + $pad_y + 0.115}] [expr {$gate - 0.16}] 0.18
    via via1 $side $gate
}
set row_end [expr {4 * 2 * $ring + $axis_gap / 2.0}]

# dummies, gates and strips on their ring
foreach sign {-1 1} {
    set x [expr {$sign * ($row_end + 1.11)}]
    place dummy[expr {$sign < 0 ? 0 : 1}] $x $pair_y [expr {$sign > 0}] nfet_01v8_lvt w $pair_w l $pair_l nf 2
    rect m1 [expr {$x - 0.655}] [expr {$pair_y + 2.3}] [expr {$x + 0.655}] [expr {$pair_y + 2.89}]
    rect m1 [expr {$x - 0.655}] [expr {$pair_y - 2.3}] [expr {$x + 0.655}] [expr {$pair_y - 2.89}]
    vwire m1 $x [expr {$pair_y + 2.3}] [expr {$pair_y + 3.37}] 0.3
    via mcon $x [expr {$pair_y + 3.285}]
}

# straps over the pair and the gate tracks below it
set landing [expr {$half - [mim_half $fixed_size] - [mim_strip $fixed_size] + 0.3}]
set gate_reach [expr {max($half - [mim_half $cc_size] - [mim_strip $cc_size], $row_end) + 0.3}]
crossover $src_own $src_other $row_end 0.9
crossover $tank_own $tank_other $row_end 0.9
hwire m2 $tank_other -$landing -$row_end 0.9
hwire m2 $tank_other $row_end $landing 0.9
crossover $gate_own $gate_other $gate_reach 0.5
pin gate_p m2 -2.0 $gate_own
pin gate_n m2 2.0 $gate_own

# sources up to the north edge, drains up to the tank metal4
foreach sign {-1 1} {
    for {set i 0} {$i < 4} {incr i} {
        foreach offset {-0.9 0.9} {
            set x [expr {$sign * ((2 * $i + 1) * $ring + $axis_gap / 2.0) + $offset}]
            via via2 $x $src_own
            vwire m3 $x $src_own -0.3
            stack via2 via3 $x $tank_own
        }
    }
    hwire m3 -0.8 [expr {$sign * 0.8}] [expr {$sign * ($row_end - 0.3)}] 1.0
    rect m4 [expr {$sign * 1.1}] -[expr {$edge_to_pair + $pair_w / 2.0 + 2.5}] [expr {$sign * $half}] 0
}
pin src_p m3 -8 -0.8
pin src_n m3 8 -0.8
pin tank_p m4 -8 -0.2
pin tank_n m4 8 -0.2

# guard rings to the vss pin in metal: the rings of the row abut, the axis gap is
# bridged on li, and a metal4 spine runs down the axis
set ring_bottom [expr {$pair_y - $pair_w / 2.0 - 0.785}]
rect li [expr {-$axis_gap / 2.0}] [expr {$ring_bottom - 0.085}] [expr {$axis_gap / 2.0}] [expr {$ring_bottom + 0.085}]
via mcon 0 $ring_bottom
set tie_y [expr {$gate_other - 0.8}]
vwire m1 0 $tie_y $ring_bottom 0.3
stack via1 via3 0 $tie_y

# capacitor column on each side, tank metal4 down its outer part
set column_top [expr {$gate_other - 1.0}]
set fixed_y [expr {$column_top - [mim_half_y $fixed_size]}]
set cc_y [expr {$fixed_y - [mim_half_y $fixed_size] - $column_gap - [mim_half_y $cc_size]}]
set couple_y [expr {$cc_y - [mim_half_y $cc_size] - $column_gap - [mim_half_y $couple_size]}]
set bank_top [expr {$couple_y - [mim_half_y $couple_size] - $column_gap}]

foreach sign {-1 1} own {p n} other {n p} {
    set flip [expr {$sign > 0}]
    set fixed_x [expr {$sign * ($half - [mim_half $fixed_size])}]
    set cc_x [expr {$sign * ($half - [mim_half $cc_size])}]
    set couple_x [expr {$sign * ($half - [mim_half $couple_size])}]
    mim xfixed_$own $fixed_size $fixed_x $fixed_y $flip
    mim xcc_$other $cc_size $cc_x $cc_y $flip
    mim xcouple_$own $couple_size $couple_x $couple_y $flip

    # fixed capacitor bottom plate to the opposite drain strap
    set x [expr {$fixed_x - $sign * [mim_strip $fixed_size]}]
    vwire m3 $x [expr {$fixed_y + $fixed_size / 2.0}] $tank_other
    via via2 $x $tank_other

    # coupling capacitor bottom plate to the opposite gate track
    set x [expr {$cc_x - $sign * [mim_strip $cc_size]}]
    set track $gate_other
    vwire m3 $x [expr {$cc_y + $cc_size / 2.0}] $track
    via via2 $x $track

    # gate resistor beside the fixed capacitor
    set res_x [expr {$x - $sign * 2.4}]
    place xrb_$other $res_x $fixed_y $flip res_high_po_0p69 w 0.69 l $gate_res_l
    stack via1 via2 $res_x [expr {$fixed_y + 2.8}]
    hwire m3 [expr {$fixed_y + 2.8}] $x $res_x
    via via1 $res_x [expr {$fixed_y - 2.8}]
    hwire m2 [expr {$fixed_y - 2.8}] $res_x 0

    # varactor place, clear of the vgate, vvar and tune tracks that rise on the right only
    set var_x [expr {$sign * 7.8}]
    set span [expr {$var_nf / 2.0 * $var_pitch + 0.115}]

    # varactor bias resistor beside the coupling capacitor, its outer end beyond the varactor
    set res_x [expr {$var_x + $sign * ($span + 1.0 + $var_res_width / 2.0)}]
    # pads on a fixed row below the coupling capacitor, where the wiring to them is clear
    set pad_y [expr {$cc_y - $var_res_pad}]
    place xvar_res_$own $res_x [expr {$pad_y + $var_res_seg / 2.0 - 0.9}] $flip res_high_po_0p35 w 0.35 l $var_res_seg nx $var_res_segments snake 1
    set inner [expr {$res_x - $sign * ($var_res_segments - 1) * $snake_pitch / 2.0}]
    set outer [expr {$res_x + $sign * ($var_res_segments - 1) * $snake_pitch / 2.0}]
    stack mcon via1 $inner $pad_y
    hwire m2 $pad_y $inner 0
    stack mcon via1 $outer $pad_y

    # varactor beside the varactor coupling capacitor
    place xvar_$own $var_x $couple_y $flip nfet_01v8 w $var_w l $var_l nf $var_nf topc 0 botc 1
    set top [expr {$couple_y + $var_w / 2.0 + 0.155}]
    set bottom [expr {$couple_y - $var_w / 2.0 - 0.12}]
    rect m1 [expr {$var_x - $span}] [expr {$top - 0.35}] [expr {$var_x + $span}] $top
    via via1 $var_x [expr {$top - 0.175}]
    hwire m2 [expr {$top - 0.175}] $var_x 0
    hwire m1 $bottom [expr {$var_x - $sign * $span}] $outer 0.23
    via via1 $outer $bottom
    vwire m2 $outer $bottom $pad_y
    set strip [expr {$couple_x - $sign * [mim_strip $couple_size]}]
    via via2 $strip $bottom
    hwire m2 $bottom $strip $outer
    pin var_$own m2 [expr {($strip + $outer) / 2.0}] $bottom
}
set tune_y [expr {$couple_y + $var_w / 2.0 + 0.155 - 0.175}]
set vvar_y [expr {$cc_y - $var_res_pad}]
set vgate_y [expr {$fixed_y - 2.8}]

# m4 spine over the top plates of each column
set bank_rows 7
set row_pitch [expr {$bias_res_height + $row_gap}]
set bank_bottom [expr {$bank_top - $bank_rows * $row_pitch + $row_gap}]
foreach sign {-1 1} {
    rect m4 [expr {$sign * ($half - 0.4)}] -$edge_to_pair [expr {$sign * ($half - 4.9)}] [expr {$bank_bottom + 0.5}]
}

# bank tracks on metal3: drive and bias on the left, bias and the varactor and gate supplies on the right
set tracks_left {drive0 drive1 drive2 bias0 bias1 bias2}
set tracks_right {vgate vvar tune bias0 bias1 bias2}
proc track_x {sign index} { expr {$sign * (3.0 + 0.8 * $index)} }
set south [expr {$bank_bottom - 3.4}]
foreach sign {-1 1} names [list $tracks_left $tracks_right] {
    foreach name $names index {0 1 2 3 4 5} {
        set top $bank_top
        switch $name {
            vgate { set top $vgate_y }
            vvar { set top $vvar_y }
            tune { set top $tune_y }
        }
        set x [track_x $sign $index]
        vwire m3 $x $south [expr {$top + 0.2}]
        if {$top != $bank_top} { via via2 $x $top }
        pin $name m3 $x [expr {$south + 0.3}]
    }
}
foreach bit {0 1 2} {
    set y [expr {$bank_bottom - 0.8 * ($bit + 1)}]
    hwire m2 $y [track_x -1 [expr {$bit + 3}]] [track_x 1 [expr {$bit + 3}]]
    via via2 [track_x -1 [expr {$bit + 3}]] $y
    via via2 [track_x 1 [expr {$bit + 3}]] $y
}

# bank rows
set bits {0 1 1 2 2 2 2}
set res_x [expr {$switch_half + 0.5 + $bias_res_width / 2.0}]
set unit_x [expr {$half - [mim_half $unit_size]}]
set pad_offset [expr {($bias_res_segments - 1) * $snake_pitch / 2.0}]
for {set k 0} {$k < $bank_rows} {incr k} {
    set bit [lindex $bits $k]
    set bottom [expr {$bank_top - $k * $row_pitch - $bias_res_height}]
    set bar_y [expr {$bottom + 1.5}]
    set switch_y [expr {$bottom + $switch_w / 2.0 + 1.0}]
    foreach sign {-1 1} end {a b} cap {cp cn} res {ra rb} {
        set flip [expr {$sign > 0}]
        set cap_x [expr {$sign * $unit_x}]
        mim xunit${k}_$cap $unit_size $cap_x [expr {$bottom + [mim_half_y $unit_size]}] $flip
        set x [expr {$sign * $res_x}]
        place xunit${k}_$res $x [expr {$bottom + $bias_res_height / 2.0}] $flip \
            res_high_po_0p35 w 0.35 l $bias_res_seg nx $bias_res_segments snake 1
        set strip [expr {$cap_x - $sign * [mim_strip $unit_size]}]
        set outer [expr {$x + $sign * $pad_offset}]
        set inner [expr {$x - $sign * $pad_offset}]
        via via2 $strip $bar_y
        stack mcon via1 $outer $bar_y
        set bias [track_x $sign [expr {$bit + 3}]]
        via mcon $inner [expr {$bottom + 2.5}]
        hwire m1 [expr {$bottom + 2.5}] $inner $bias 0.3
        stack via1 via2 $bias [expr {$bottom + 2.5}]
        hwire m2 $bar_y $strip [expr {$sign * $switch_nf / 2.0 * $switch_pitch}]
        pin unit${k}_$end m2 [expr {$sign * 2.0}] $bar_y
    }

    # switch: the strips alternate a and b from the left edge, so with an odd finger count
    # each side has one outer and one inner strip. Each bar rises at its own outer strip
    # to a comb, a just below the centre and b just above.
    place xunit${k}_sw 0 $switch_y 0 nfet_01v8 w $switch_w l $switch_l nf $switch_nf
    set edge [expr {$switch_nf / 2.0 * $switch_pitch}]
    set comb_a [expr {$switch_y - 0.3}]
    set comb_b [expr {$switch_y + 0.3}]
    for {set j 0} {$j <= $switch_nf} {incr j} {
        set strip [expr {($j - $switch_nf / 2.0) * $switch_pitch}]
        via via1 $strip [expr {$j % 2 ? $comb_b : $comb_a}]
    }
    hwire m2 $comb_a -$edge [expr {$edge - $switch_pitch}]
    hwire m2 $comb_b [expr {$switch_pitch - $edge}] $edge
    vwire m2 -$edge $bar_y $comb_a 0.3
    vwire m2 $edge $bar_y $comb_b 0.3

    # gate bars joined on both sides, drive from the left
    set join [expr {$edge + 0.5}]
    set gate_pad [expr {$switch_w / 2.0 + 0.275}]
    hwire m1 [expr {$switch_y + $gate_pad}] [track_x -1 $bit] [expr {$join + 0.09}] 0.23
    hwire m1 [expr {$switch_y - $gate_pad}] [expr {-$join - 0.09}] [expr {$join + 0.09}] 0.23
    foreach x [list -$join $join] {
        vwire m1 $x [expr {$switch_y - $gate_pad - 0.115}] [expr {$switch_y + $gate_pad + 0.115}] 0.18
    }
    stack via1 via2 [track_x -1 $bit] [expr {$switch_y + $gate_pad}]
}

# substrate tie along the bottom row
set last [expr {$bank_bottom + 0.215}]
hwire m1 $last -[expr {$res_x}] $res_x 0.17
foreach x [list -$res_x 0 $res_x] { via mcon $x $last }
vwire m1 0 $south $last 0.4
pin vss m1 0 [expr {$south + 0.3}]

# metal4 spine from the pair's rings down to the vss pin
set vss_y [expr {$south + 0.4}]
vwire m4 0 $vss_y $tie_y 0.6
stack via1 via3 0 $vss_y

select top cell
file mkdir build/layout
gds write build/layout/alcora_core.gds
quit -noprompt
