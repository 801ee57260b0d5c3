# InilockDivider core layout

# device sizes, um
set pair_w 64
set pair_nf 8
set pair_l 0.15

set inject_w 48
set inject_nf 16
set inject_l 0.15
set ref_w 4.8
set ref_nf 2
set ref_cascode_w 2.4
set ref_cascode_nf 2
set core_sink_w 76.8
set core_sink_nf 32
set sink_w 19.2
set sink_nf 8
set sink_cascode_w 13.2
set sink_cascode_nf 4
set mirror_l 0.75
set cascode_l 0.25

set coupling_cap_w 22
set coupling_cap_l 22
# the kit draws a MIM at most 30 um on a side, so the larger ones are arrays of units
set source_cap_w 22.5
set source_cap_l 22.5
set ibias_cap_w 24
set ibias_cap_l 21.5
set gate_res_l 4.4
set cascode_res_l 9.9
set res_w 0.35
set tank_res_l 2.45
set tank_res_segments 2
set mid_res_l 128
set mid_res_segments 8
set low_res_segments 3

set fixed_cap_w 10.13
set fixed_cap_l 10.13
set unit_cap_w 4.57
set unit_cap_l 4.57
set switch_w_per_unit 5
set switch_nf_per_unit 2
set switch_l 0.15
set off_res_l 52.9
set off_res_segments 3
set inverter_w 1
set inverter_l 0.15
set load_w 1
set load_l 0.15

set gds_out build/layout/ilfd_core.gds

# checks on the sizes the drawing relies on
proc require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        puts stderr "ilfd_core.tcl: $message"
        exit 1
    }
}
require {$pair_nf % 4 == 0} "pair_nf must be a multiple of 4 for the ABBA pattern"
require {$core_sink_nf % 4 == 0} "core_sink_nf must be a multiple of 4 to split the sink about the reference"
require {$ref_nf % 2 == 0 && $sink_nf % 2 == 0} "ref_nf and sink_nf must be even"
require {abs(double($core_sink_w) / $core_sink_nf - double($ref_w) / $ref_nf) < 1e-6} "the sink and the reference must share one finger width"
require {abs(double($sink_w) / $sink_nf - double($ref_w) / $ref_nf) < 1e-6} "the buffer sink and the reference must share one finger width"
require {$inject_nf % 2 == 0} "inject_nf must be even, so that the tail takes the inner columns"
require {$off_res_segments % 2 == 1} "off_res_segments must be odd"
require {$tank_res_segments % 2 == 0} "tank_res_segments must be even to draw the tank resistor symmetric about the axis"
require {$low_res_segments % 2 == 1 && $low_res_segments < $mid_res_segments} "low_res_segments must be odd and fewer than mid_res_segments, so that the low tap falls on a top link"
require {$mid_res_segments % 2 == 0} "mid_res_segments must be even, so that both ends of a divider resistor are at the bottom"

# coordinates
proc on_grid {v} {expr {round($v / 0.005) * 0.005}}
proc um {v} {format "%.3fum" [on_grid $v]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc hline {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vline {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contacts with landing pads on both metals
proc mcon {x y} {
    square li $x $y 0.17
    square m1 $x $y 0.29
    square mcon $x $y 0.17
}
proc via {level x y} {
    switch $level {
        1 {square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26}
        2 {square m2 $x $y 0.38; square m3 $x $y 0.5; square via2 $x $y 0.28}
        3 {square m3 $x $y 0.5; square m4 $x $y 0.5; square via3 $x $y 0.32}
    }
}
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y}
}

# via1 on an m1 landing, with the m2 left to the caller
proc via1_strip {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}
proc m1_pad {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc via1_pad {x y} {
    m1_pad $x $y
    square via1 $x $y 0.26
}

# m2 run from a via1 at x to a via2 at track
proc m2_tap {x y track} {
    via 1 $x $y
    hline m2 $y $x $track 0.32
    via 2 $track $y
}

# guard ring to the vss trunk on m1
proc vss_tie {name y} {
    global vss_x
    hline m1 $y [ring_left $name] $vss_x 0.4
    stack $vss_x $y 1 3
}

# m3 run between two via2s
proc m3_drop {x y1 y2} {
    via 2 $x $y1
    via 2 $x $y2
    vline m3 $x $y1 $y2 0.4
}

# place a generated device with its own origin at (x, y)
# In batch mode gencell puts a device's bounding box at the box, which depends on its implants, so the
# instance is replaced by one placed by its origin, from which the generator draws every shape.
proc place {name x y orient device args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select clear
    select cell $name
    set cell [instance list celldef $name]
    delete
    box [um $x] [um $y] [um $x] [um $y]
    set instance [getcell $cell $orient child 0 0 parent [um $x] [um $y]]
    select clear
    select cell $instance
    identify $name
    select clear
}

# nfet_01v8 geometry as the generator draws it, relative to the device origin
# The generator spaces the fingers of a gate shorter than 0.185 um as if it were 0.185 um long, rounded up
# to the 5 nm grid, and below 0.26 um it contacts odd fingers' gates at the bottom and even ones at the top.
proc finger_pitch {nf l} {
    if {$nf > 1} {
        set half [expr {ceil(max($l, 0.185) / 2.0 / 0.005 - 1e-6) * 0.005}]
    } else {
        set half [expr {$l / 2.0}]
    }
    expr {2 * ($half + 0.145)}
}
proc ring_half {nf l} {expr {$nf * [finger_pitch $nf $l] / 2.0 + 0.145 + 0.425}}
proc ring_y {w} {expr {$w / 2.0 + 0.785}}
array set dev {}
proc mos {name x y nf w l {device sky130_fd_pr__nfet_01v8} args} {
    global dev
    place $name $x $y 0 $device w $w l $l nf $nf guard 1 viagl 100 viagr 100 {*}$args
    set dev($name,x) $x
    set dev($name,y) $y
    set dev($name,nf) $nf
    set dev($name,w) $w
    set dev($name,pitch) [finger_pitch $nf $l]
    set dev($name,split) [expr {$nf > 1 && $l < 0.26}]
    set dev($name,ring_x) [ring_half $nf $l]
    set dev($name,ring_y) [ring_y $w]
}
proc col_x {name k} {
    global dev
    expr {$dev($name,x) + ($k - $dev($name,nf) / 2.0) * $dev($name,pitch)}
}
proc finger_x {name i} {
    global dev
    expr {$dev($name,x) + ($i - ($dev($name,nf) + 1) / 2.0) * $dev($name,pitch)}
}
proc pad_sides {name i} {
    global dev
    if {!$dev($name,split)} {return {top bottom}}
    if {$i % 2 == 1} {return bottom}
    return top
}
proc side_sign {side} {expr {$side eq "top" ? 1 : -1}}
proc pad_y {name side} {
    global dev
    expr {$dev($name,y) + [side_sign $side] * ($dev($name,w) / 2.0 + 0.275)}
}
proc outer_y {name side} {
    global dev
    expr {$dev($name,y) + [side_sign $side] * ($dev($name,w) / 2.0 + 1.3)}
}
proc ring_left {name} {
    global dev
    expr {$dev($name,x) - $dev($name,ring_x)}
}
proc ring_right {name} {
    global dev
    expr {$dev($name,x) + $dev($name,ring_x)}
}

# span of xs widened by margin, and out to left or right where given
proc extent {xs margin left right} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $margin}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $margin}]
    if {$left ne ""} {set x1 [expr {min($x1, $left)}]}
    if {$right ne ""} {set x2 [expr {max($x2, $right)}]}
    list $x1 $x2
}

# m2 strap across some columns, y relative to the device centre
proc strap {name cols y1 y2 {left {}} {right {}}} {
    global dev
    set xs {}
    foreach k $cols {lappend xs [col_x $name $k]}
    lassign [extent $xs 0.33 $left $right] x1 x2
    set ya [expr {$dev($name,y) + $y1}]
    set yb [expr {$dev($name,y) + $y2}]
    rect m2 $x1 $ya $x2 $yb
    foreach x $xs {
        rect via1 [expr {$x - 0.13}] [expr {$ya + 0.03}] [expr {$x + 0.13}] [expr {$yb - 0.03}]
        rect m1 [expr {$x - 0.16}] $ya [expr {$x + 0.16}] $yb
    }
}

# via on the guard ring's m1 side strips
proc ring_via {name side y1 y2} {
    global dev
    set x [expr {$side eq "left" ? [ring_left $name] : [ring_right $name]}]
    set ya [expr {$dev($name,y) + $y1}]
    set yb [expr {$dev($name,y) + $y2}]
    via1_strip $x $ya $yb
}

# m2 gate bus on one side; an inner bus runs along the pads, an outer one outside the guard ring
proc gate_bus {name side level fingers {left {}} {right {}}} {
    set xs {}
    set py [pad_y $name $side]
    set by [expr {$level eq "inner" ? $py : [outer_y $name $side]}]
    foreach i $fingers {
        if {[lsearch [pad_sides $name $i] $side] < 0} continue
        set x [finger_x $name $i]
        lappend xs $x
        if {$level eq "outer"} {
            rect m1 [expr {$x - 0.145}] $py [expr {$x + 0.145}] $by
        }
        via1_pad $x $by
    }
    if {[llength $xs] == 0} return
    lassign [extent $xs 0.25 $left $right] x1 x2
    hline m2 $by $x1 $x2 0.3
    return $by
}

# full-height m1 on a column, for an outer column whose contacts sit at the other end
proc column_metal {name k} {
    global dev
    set x [col_x $name $k]
    set h [expr {$dev($name,w) / 2.0 - 0.05}]
    rect m1 [expr {$x - 0.115}] [expr {$dev($name,y) - $h}] [expr {$x + 0.115}] [expr {$dev($name,y) + $h}]
}

# tie a dummy finger's gate to its outer column
proc tie_dummy {name i k} {
    global dev
    set side [lindex [pad_sides $name $i] end]
    set py [pad_y $name $side]
    set cx [col_x $name $k]
    set fx [finger_x $name $i]
    set edge [expr {$dev($name,y) + [side_sign $side] * ($dev($name,w) / 2.0 - 0.05)}]
    rect m1 [expr {$cx - 0.115}] $edge [expr {$cx + 0.115}] [expr {$py - [side_sign $side] * 0.115}]
    rect m1 [expr {min($cx, $fx) - 0.145}] [expr {$py - 0.115}] [expr {max($cx, $fx) + 0.145}] [expr {$py + 0.115}]
}

# sources on an m2 strap to both sides of the guard ring
proc vss_strap {name cols} {
    global dev
    set hw [expr {$dev($name,w) / 2.0}]
    strap $name $cols [expr {-$hw + 0.1}] -0.1 [expr {[ring_left $name] - 0.13}] [expr {[ring_right $name] + 0.13}]
    foreach side {left right} {ring_via $name $side [expr {-$hw + 0.1}] -0.1}
}

# finger and column lists
proc integers {first last} {
    set found {}
    for {set i $first} {$i <= $last} {incr i} {lappend found $i}
    return $found
}
proc columns_by_parity {nf} {
    set even {}
    set odd {}
    foreach k [integers 0 $nf] {
        if {$k % 2 == 0} {lappend even $k} else {lappend odd $k}
    }
    list $even $odd
}
proc fingers_by_drain {name cols} {
    global dev
    set on {}
    set off {}
    foreach i [integers 2 [expr {$dev($name,nf) - 1}]] {
        set drain [expr {$i % 2 == 0 ? $i : $i - 1}]
        if {[lsearch $cols $drain] >= 0} {lappend on $i} else {lappend off $i}
    }
    list $on $off
}

# cap_mim_m3_1 geometry, relative to the origin of an unflipped device
set mim_top_x -0.73
proc mim_plate_half {w} {expr {$w / 2.0 + 0.93}}
proc mim_half_height {l} {expr {$l / 2.0 + 0.2}}

# res_high_po terminal pads
set res_pitch 0.83
proc res_pad_y {y l end} {expr {$y + ($end eq "top" ? 1 : -1) * ($l / 2.0 + 1.0)}}
proc body_x {j count} {
    global res_pitch
    expr {($j - ($count - 1) / 2.0) * $res_pitch}
}

drc off
snap internal
load ilfd_core

# floorplan
set channel_track 0.8
set fixed_half [mim_half_height $fixed_cap_l]
set unit_half [mim_half_height $unit_cap_l]
set unit_pitch [expr {$unit_cap_l + 1.6}]

set code_x {}
set a_x {}
set b_x {}
set switch_half [expr {[ring_half [expr {4 * $switch_nf_per_unit}] $switch_l] + 0.23}]
for {set k 0} {$k < 3} {incr k} {
    lappend code_x [expr {-($switch_half + 0.9 + $channel_track * (2 - $k))}]
}
set a_inner [expr {[lindex $code_x 0] - $channel_track}]
for {set k 0} {$k < 3} {incr k} {
    lappend a_x [expr {$a_inner - $channel_track * (2 - $k)}]
    lappend b_x [expr {-$a_inner + $channel_track * (2 - $k)}]
}
set bank_x [expr {-[lindex $a_x 0] + 1.0 + [mim_plate_half $unit_cap_w]}]
set strap_x [expr {$bank_x - $mim_top_x}]

# capacitors: the source MIM, two by two units, across the bottom, then the coupling MIM on the left and
# the ibias MIM, two units high, on the right, with the sink's m4 channel between those two on the axis
# An array's units sit 1.2 um apart, and its m4 reaches 0.6 um past its plates.
set channel_x 0
set channel_gap 2.0
set unit_gap 1.2
set coupling_x [expr {$channel_x - $channel_gap / 2.0 - [mim_plate_half $coupling_cap_w]}]
set ibias_cap_x [expr {$channel_x + $channel_gap / 2.0 + [mim_plate_half $ibias_cap_w]}]
set source_cap_x 0
set source_column [expr {[mim_plate_half $source_cap_w] + $unit_gap / 2.0}]
# a capacitor's capm keeps 1.34 um from any other m3, such as the trunks
set mirror_finger [expr {double($ref_w) / $ref_nf}]
set mirror_half [ring_half [expr {$core_sink_nf + $ref_nf + 2}] $mirror_l]
set edge_x [expr {max($ibias_cap_x + [mim_plate_half $ibias_cap_w] + 2.1, $source_column + [mim_plate_half $source_cap_w] + 2.1, $mirror_half + 0.915 + 1.6 + 3.5, $bank_x + $fixed_cap_w / 2.0 + 0.73 + 2.1)}]
set vss_x [expr {-$edge_x}]
set vdd_x $edge_x

set source_half [expr {2 * [mim_half_height $source_cap_l] + $unit_gap / 2.0}]
set source_cap_y [expr {$source_half + 2.0}]
set source_bridge_y [expr {$source_cap_y + $source_half + 1.4}]
set mim_row_y [expr {$source_bridge_y + 2.0}]
set coupling_y [expr {$mim_row_y + 0.6 + [mim_half_height $coupling_cap_l]}]
set ibias_half [expr {2 * [mim_half_height $ibias_cap_l] + $unit_gap / 2.0}]
set ibias_cap_y [expr {$mim_row_y + 0.6 + $ibias_half}]
set cap_top [expr {$mim_row_y + 1.2 + 2 * max([mim_half_height $coupling_cap_l], $ibias_half)}]
set low_y [expr {$cap_top + 2.0}]
set sink_finger [expr {double($sink_w) / $sink_nf}]
set inject_finger [expr {double($inject_w) / $inject_nf}]
set cascode_finger [expr {max(double($sink_cascode_w) / $sink_cascode_nf, double($ref_cascode_w) / $ref_cascode_nf)}]
set cascode_y [expr {$low_y + 1.215 + [ring_y $cascode_finger]}]
set sink_y [expr {$cascode_y + [ring_y $cascode_finger] + 1.23 + [ring_y $sink_finger]}]
set mirror_y [expr {$sink_y + [ring_y $sink_finger] + 1.73 + [ring_y $mirror_finger]}]
# the mirror's lower vtail bus must clear the cascode resistor's upper pad on the vtail drop
set mirror_y [expr {max($mirror_y, $low_y + $cascode_res_l + 2.0 + 0.85 + $mirror_finger / 2.0 + 1.3)}]
set inject_y [expr {$mirror_y + [ring_y $mirror_finger] + 1.73 + [ring_y $inject_finger]}]
set pair_finger [expr {double($pair_w) / $pair_nf}]
set pair_y [expr {$inject_y + $inject_finger / 2.0 + 1.45 + 0.6 + $pair_finger / 2.0 + 1.45}]
set fixed_y [expr {$pair_y + $pair_finger / 2.0 + 1.55 + 1.6 + $fixed_cap_l / 2.0}]

# pair: ABBA drains shared by two fingers of one device, sources shared between devices
# The generator's source vias, here on the tank columns, are drawn at the top of the fingers and its
# drain vias, on the tail columns, at the bottom, so that tail and tank m1 never run side by side.
# The dummies are held off from vss, which leaves only their inner columns on tail.
set n [expr {2 * $pair_nf + 2}]
puts "ilfd_core: pair, $n fingers of $pair_finger um with a dummy at each end"
mos pair 0 $pair_y $n $pair_finger $pair_l sky130_fd_pr__nfet_01v8 viasrc +35 viadrn -20
set tail_cols {}
set tankp_cols {}
set tankn_cols {}
for {set k 1} {$k < $n} {incr k} {
    if {$k % 2 == 1} {
        lappend tail_cols $k
    } elseif {[lsearch {0 3} [expr {($k / 2 - 1) % 4}]] >= 0} {
        lappend tankp_cols $k
    } else {
        lappend tankn_cols $k
    }
}
lassign [fingers_by_drain pair $tankp_cols] a_fingers b_fingers

# dummies and their outer columns to the guard ring
set hw [expr {$pair_finger / 2.0}]
foreach {i k edge} [list 1 0 [ring_left pair] $n $n [ring_right pair]] {
    tie_dummy pair $i $k
    column_metal pair $k
    set x [col_x pair $k]
    rect m1 [expr {min($x, $edge) - 0.115}] [expr {$pair_y - 0.5}] [expr {max($x, $edge) + 0.115}] [expr {$pair_y + 0.5}]
}

# drain straps at the top, tail strap at the bottom
set pair_left [expr {[ring_left pair] - 0.915}]
set pair_right [expr {[ring_right pair] + 0.915}]
strap pair $tankp_cols [expr {$hw - 1.175}] [expr {$hw - 0.175}] [expr {$pair_left - 0.25}]
strap pair $tankn_cols [expr {$hw - 2.475}] [expr {$hw - 1.475}] {} [expr {$pair_right + 0.25}]
strap pair $tail_cols [expr {-$hw + 0.175}] [expr {-$hw + 1.175}]
set tankp_y {}
set tankn_y {}
foreach side {top bottom} {
    lappend tankp_y [gate_bus pair $side inner $b_fingers [expr {$pair_left - 0.25}]]
    lappend tankn_y [gate_bus pair $side outer $a_fingers {} [expr {$pair_right + 0.25}]]
}
lappend tankp_y [expr {$pair_y + $hw - 0.675}]
lappend tankn_y [expr {$pair_y + $hw - 1.975}]
set pair_bottom [expr {$pair_y - $hw - 1.55}]
set pair_top [expr {$pair_y + $hw + 1.55}]

# tank risers beside the pair, and their links to the bank straps
foreach x [list $pair_left $pair_right] ys [list $tankp_y $tankn_y] s {-1 1} {
    foreach y $ys {via 2 $x $y}
    vline m3 $x $pair_bottom $pair_top 0.6
    via 3 $x $pair_y
    hline m4 $pair_y $x [expr {$s * $strap_x}] 0.6
}
set strap_bottom [expr {$pair_y - 0.3}]

# injection device under the pair: tail on the inner columns, sink on the outer ones
# The generator's drain vias, on the tail columns, are drawn at the top of the fingers and its source
# vias, on the sink columns, at the bottom, so that the tail reaches the pair on the shortest wire.
puts "ilfd_core: injection device, $inject_nf fingers of $inject_finger um"
mos inject 0 $inject_y $inject_nf $inject_finger $inject_l sky130_fd_pr__nfet_01v8 viasrc -30 viadrn +30
lassign [columns_by_parity $inject_nf] inject_sink_cols inject_tail_cols
set hw [expr {$inject_finger / 2.0}]
strap inject $inject_tail_cols [expr {$hw / 2.0 - 0.5}] [expr {$hw / 2.0 + 0.5}]
strap inject $inject_sink_cols [expr {-$hw + 0.1}] -0.1
set gate_x [expr {-$mirror_half - 0.915}]
foreach side {top bottom} {
    set gate_y($side) [gate_bus inject $side inner [integers 1 $inject_nf] [expr {$gate_x - 0.25}]]
    via 2 $gate_x $gate_y($side)
}
set inject_tail_y [expr {$inject_y + $hw / 2.0}]
set inject_sink_y [expr {$inject_y - $hw / 2.0}]

# tail node, injection drains up to the pair sources on one drop
set pair_tail_y [expr {$pair_y - $pair_finger / 2.0 + 0.675}]
m3_drop 0 $inject_tail_y $pair_tail_y

# core sink and reference, side by side with dummies, the reference on the axis
set n [expr {$core_sink_nf + $ref_nf + 2}]
puts "ilfd_core: core sink and reference, $n fingers with a dummy at each end"
mos mirror 0 $mirror_y $n $mirror_finger $mirror_l sky130_fd_pr__nfet_01v8 viasrc +30 viadrn -30
set ref_first [expr {$core_sink_nf / 4}]
set ref_last [expr {$ref_first + $ref_nf / 2 - 1}]
set vss_cols {}
set sink_left {}
set sink_right {}
set casr_cols {}
for {set k 0} {$k <= $n} {incr k} {
    if {$k == 0 || $k == $n || $k % 2 == 1} {
        lappend vss_cols $k
        continue
    }
    set j [expr {$k / 2 - 1}]
    if {$j < $ref_first} {
        lappend sink_left $k
    } elseif {$j <= $ref_last} {
        lappend casr_cols $k
    } else {
        lappend sink_right $k
    }
}
foreach {i k} [list 1 0 $n $n] {
    tie_dummy mirror $i $k
    column_metal mirror $k
}
set hw [expr {$mirror_finger / 2.0}]
set vtail_x [expr {$mirror_half + 0.915}]
foreach cols [list $sink_left $sink_right $casr_cols] {strap mirror $cols 0.1 [expr {$hw - 0.1}]}
vss_strap mirror $vss_cols
foreach side {top bottom} {
    set vtail_y($side) [gate_bus mirror $side inner [integers 2 [expr {$n - 1}]] {} [expr {$vtail_x + 0.25}]]
    via 2 $vtail_x $vtail_y($side)
}

# sink node, the core sink's drains up to the injection sources
set mirror_sink_y [expr {$mirror_y + $hw / 2.0}]
set x [expr {[col_x inject $inject_nf] - 0.3}]
require {$x > [col_x mirror [lindex $sink_right 0]] - 0.3} "the sink drops must land on the core sink's drain straps"
foreach s {-1 1} {m3_drop [expr {$s * $x}] $mirror_sink_y $inject_sink_y}

# buffer sink below the mirror
set finger [expr {double($sink_w) / $sink_nf}]
set n [expr {$sink_nf + 2}]
puts "ilfd_core: buffer sink and cascodes"
mos sink 0 $sink_y $n $finger $mirror_l
set vss_cols {}
set casb_cols {}
for {set k 0} {$k <= $n} {incr k} {
    if {$k == 0 || $k == $n || $k % 2 == 1} {lappend vss_cols $k} else {lappend casb_cols $k}
}
tie_dummy sink 1 0
tie_dummy sink $n $n
set hw [expr {$finger / 2.0}]
strap sink $casb_cols 0.1 [expr {$hw - 0.1}]
vss_strap sink $vss_cols
foreach side {top bottom} {
    via 2 $vtail_x [gate_bus sink $side inner [integers 2 [expr {$n - 1}]] {} [expr {$vtail_x + 0.25}]]
}

# cascodes
set finger [expr {double($sink_cascode_w) / $sink_cascode_nf}]
set n $sink_cascode_nf
set sinkc_x [expr {-(0.985 + [ring_half $n $cascode_l])}]
mos sink_cascode $sinkc_x $cascode_y $n $finger $cascode_l
set rfinger [expr {double($ref_cascode_w) / $ref_cascode_nf}]
set refc_x [expr {0.985 + [ring_half $ref_cascode_nf $cascode_l]}]
mos ref_cascode $refc_x $cascode_y $ref_cascode_nf $rfinger $cascode_l
lassign [columns_by_parity $n] casb_cols ibuf_cols
set hw [expr {$finger / 2.0}]
strap sink_cascode $casb_cols 0.1 [expr {$hw - 0.1}]
set ibuf_x [expr {[ring_left sink_cascode] - 1.0}]
strap sink_cascode $ibuf_cols [expr {-$hw + 0.1}] -0.1 [expr {$ibuf_x - 0.3}]
lassign [columns_by_parity $ref_cascode_nf] casr_cols vtail_cols
set cascode_upper_y [expr {$cascode_y + $hw / 2.0}]
set rhw [expr {$rfinger / 2.0}]
set ref_upper_y [expr {$cascode_y + $rhw / 2.0}]
strap ref_cascode $casr_cols 0.1 [expr {$rhw - 0.1}] -0.25
strap ref_cascode $vtail_cols [expr {-$rhw + 0.1}] -0.1 {} [expr {$vtail_x + 0.25}]
via 2 $vtail_x [expr {$cascode_y - $rhw / 2.0}]
set ibias_x [expr {$vtail_x + 1.6}]
set ibias_y {}
foreach side {top bottom} {
    set y [gate_bus sink_cascode $side inner [integers 1 $sink_cascode_nf] {} [expr {$ibias_x + 0.25}]]
    via 2 $ibias_x $y
    lappend ibias_y $y
    via 2 $ibias_x [gate_bus ref_cascode $side inner [integers 1 $ref_cascode_nf] {} [expr {$ibias_x + 0.25}]]
}

# casr from the reference down to its cascode, casb from the sink to its cascode
set casr_top [expr {$mirror_y + $dev(mirror,w) / 4.0}]
m3_drop 0 $ref_upper_y $casr_top
set casb_top [expr {$sink_y + $dev(sink,w) / 4.0}]
set x1 [expr {max([col_x sink 2], [col_x sink_cascode 0])}]
set x2 [expr {min([col_x sink [expr {$sink_nf}]], [col_x sink_cascode [lindex $casb_cols end]])}]
foreach f [expr {$x2 - $x1 > 2.0 ? {0.25 0.75} : {0.5}}] {
    m3_drop [expr {$x1 + $f * ($x2 - $x1)}] $cascode_upper_y $casb_top
}

# substrate ties between the lower rings
foreach {x lower upper} [list [ring_right sink_cascode] sink_cascode sink [ring_left ref_cascode] ref_cascode sink \
                                [ring_left sink] sink mirror] {
    set y [expr {$dev($upper,y) - $dev($upper,ring_y)}]
    vline m1 $x [expr {$dev($lower,y) + $dev($lower,ring_y) - 0.1}] $y 0.23
    mcon $x $y
}

# gate resistor, cascode resistor and the three capacitors
puts "ilfd_core: resistors and capacitors of the bias and injection"
set rg_x [expr {$vss_x + 3.5}]
set rg_y [expr {$low_y + $gate_res_l / 2.0 + 1.0}]
place gate_res $rg_x $rg_y 0 sky130_fd_pr__res_high_po_0p35 w $res_w l $gate_res_l guard 0
set rc_x [expr {$ibias_x + 2.0}]
set rc_y [expr {$low_y + $cascode_res_l / 2.0 + 1.0}]
place cascode_res $rc_x $rc_y 0 sky130_fd_pr__res_high_po_0p35 w $res_w l $cascode_res_l guard 0
place source_cap $source_cap_x $source_cap_y 0 sky130_fd_pr__cap_mim_m3_1 w $source_cap_w l $source_cap_l nx 2 ny 2
place coupling_cap $coupling_x $coupling_y 0 sky130_fd_pr__cap_mim_m3_1 w $coupling_cap_w l $coupling_cap_l
place ibias_cap $ibias_cap_x $ibias_cap_y h sky130_fd_pr__cap_mim_m3_1 w $ibias_cap_w l $ibias_cap_l ny 2
require {abs($gate_x - $coupling_x) < [mim_plate_half $coupling_cap_w] - 0.5} "the gate net must drop onto the coupling capacitor's bottom plate"
require {abs($ibias_x - $ibias_cap_x + $mim_top_x) < $ibias_cap_w / 2.0 - 0.5} "ibias must drop onto the ibias capacitor's top plate"

# gate net: injection gate buses, gate resistor, coupling capacitor bottom plate
vline m3 $gate_x [expr {$coupling_y + [mim_half_height $coupling_cap_l] - 0.1}] [expr {$gate_y(top) + 0.25}] 0.4
m2_tap $rg_x [res_pad_y $rg_y $gate_res_l top] $gate_x

# ibias net: cascode gates, both resistors, ibias capacitor top plate
m2_tap $rg_x [res_pad_y $rg_y $gate_res_l bottom] $ibias_x
m2_tap $rc_x [res_pad_y $rc_y $cascode_res_l bottom] $ibias_x
vline m3 $ibias_x [expr {$low_y - 0.75}] [expr {[lindex $ibias_y 0] + 0.25}] 0.4
via 3 $ibias_x [expr {$low_y - 0.5}]
vline m4 $ibias_x [expr {$ibias_cap_y + $ibias_half - 1.0}] [expr {$low_y - 0.5}] 0.5

# vtail net: mirror and sink gate buses, reference cascode drain, cascode resistor
vline m3 $vtail_x [expr {$low_y + 1.0}] [expr {$vtail_y(top) + 0.25}] 0.4
m2_tap $rc_x [res_pad_y $rc_y $cascode_res_l top] $vtail_x

# sink net: injection sources down the axis on m4 to the bridge over the source capacitor's top plates
stack $channel_x $inject_sink_y 2 4
vline m4 $channel_x $source_bridge_y $inject_sink_y 0.6
set top_plates [list [expr {-$source_column + $mim_top_x}] [expr {$source_column + $mim_top_x}]]
hline m4 $source_bridge_y {*}$top_plates 0.6
foreach x $top_plates {vline m4 $x [expr {$source_cap_y + $source_half - 1.0}] $source_bridge_y 0.6}

# source capacitor bottom plates: the two columns' m4 strips joined below, the left column to the vss trunk
set strip_offset [expr {[mim_plate_half $source_cap_w] - 0.26}]
set strips [list [expr {-$source_column + $strip_offset}] [expr {$source_column + $strip_offset}]]
set below_y [expr {$source_cap_y - $source_half - 1.4}]
hline m4 $below_y {*}$strips 0.6
foreach x $strips {vline m4 $x $below_y [expr {$source_cap_y - $source_half + 1.0}] 0.52}
hline m3 [expr {$source_cap_y + $source_half / 2.0}] $vss_x [expr {-$source_column - [mim_plate_half $source_cap_w] + 0.1}] 2.0

# ibias capacitor bottom plates to the vdd trunk
hline m3 [expr {$ibias_cap_y + $ibias_half / 2.0}] [expr {$ibias_cap_x + [mim_plate_half $ibias_cap_w] - 0.1}] $vdd_x 2.0

# lower substrate ties to the vss trunk
vss_tie mirror [expr {$mirror_y - 0.3}]
vss_tie inject $inject_y
vss_tie pair [expr {$pair_y - 1.0}]

# bank: fixed capacitance, split so that each tank node sees one top and one bottom plate
puts "ilfd_core: bank, $unit_cap_w um units and $fixed_cap_w x $fixed_cap_l um fixed capacitors"
place fixed_p [expr {-$bank_x}] $fixed_y 0 sky130_fd_pr__cap_mim_m3_1 w $fixed_cap_w l $fixed_cap_l
place fixed_n $bank_x $fixed_y h sky130_fd_pr__cap_mim_m3_1 w $fixed_cap_w l $fixed_cap_l
set cross_x 1.6
set dy [expr {$fixed_cap_l / 4.0}]
set below_y [expr {($pair_top + $fixed_y - $fixed_half) / 2.0}]
set unit_y [expr {$fixed_y + $fixed_half + 1.2 + $unit_half}]
set above_y [expr {($fixed_y + $fixed_half + $unit_y - $unit_half) / 2.0}]
foreach s {-1 1} {
    set y [expr {$fixed_y + $s * $dy}]
    set turn [expr {$s < 0 ? $below_y : $above_y}]
    set plate [expr {$s * ($bank_x - [mim_plate_half $fixed_cap_w])}]
    hline m3 $y [expr {$plate + $s * 0.1}] [expr {-$s * ($cross_x + 0.25)}] 0.6
    via 3 [expr {-$s * $cross_x}] $y
    vline m4 [expr {-$s * $cross_x}] $y $turn 0.5
    hline m4 $turn [expr {-$s * $cross_x}] [expr {-$s * $strap_x}] 0.5
}

# bank bits: unit pairs about the axis, switch between them
set bit_units {}
for {set k 2} {$k >= 0} {incr k -1} {
    set ys {}
    for {set j 0} {$j < (1 << $k)} {incr j} {
        lappend ys $unit_y
        set unit_y [expr {$unit_y + $unit_pitch}]
    }
    dict set bit_units $k $ys
}
set bank_top [expr {$unit_y - $unit_pitch + $unit_half}]
set switch_finger [expr {double($switch_w_per_unit) / $switch_nf_per_unit}]
for {set k 0} {$k < 3} {incr k} {
    set ys [dict get $bit_units $k]
    set xa [lindex $a_x $k]
    set xb [lindex $b_x $k]
    set j 0
    foreach y $ys {
        place cap_p${k}_$j [expr {-$bank_x}] $y 0 sky130_fd_pr__cap_mim_m3_1 w $unit_cap_w l $unit_cap_l
        place cap_n${k}_$j $bank_x $y h sky130_fd_pr__cap_mim_m3_1 w $unit_cap_w l $unit_cap_l
        set plate [expr {$bank_x - [mim_plate_half $unit_cap_w] + 0.1}]
        hline m3 $y -$plate $xa 0.6
        hline m3 $y $plate $xb 0.6
        incr j
    }
    set y [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
    set nf [expr {$switch_nf_per_unit << $k}]
    mos switch$k 0 $y $nf $switch_finger $switch_l
    lassign [columns_by_parity $nf] a_cols b_cols
    set hw [expr {$switch_finger / 2.0}]
    strap switch$k $a_cols 0.3 [expr {$hw - 0.15}] [expr {$xa - 0.25}]
    strap switch$k $b_cols [expr {-$hw + 0.15}] -0.3 {} [expr {$xb + 0.25}]
    via 2 $xa [expr {$y + ($hw + 0.15) / 2.0}]
    via 2 $xb [expr {$y - ($hw + 0.15) / 2.0}]
    set xc [lindex $code_x $k]
    foreach side {top bottom} {
        via 2 $xc [gate_bus switch$k $side inner [integers 1 $nf] [expr {$xc - 0.25}]]
    }
    dict set switch_bottom $k [pad_y switch$k bottom]
    vss_tie switch$k $y
    dict set track_bottom $k [expr {min([lindex $ys 0], $y - ($hw + 0.15) / 2.0) - 0.3}]
}

# link the bodies of a resistor chain at alternate ends, first at the given end
proc chain_links {xs y_first y_second} {
    for {set j 0} {$j < [llength $xs] - 1} {incr j} {
        set y [expr {$j % 2 == 0 ? $y_first : $y_second}]
        set x1 [lindex $xs $j]
        set x2 [lindex $xs [expr {$j + 1}]]
        rect m1 [expr {min($x1, $x2) - 0.125}] [expr {$y - 0.9}] [expr {max($x1, $x2) + 0.125}] [expr {$y + 0.9}]
    }
}

# tank resistor on the axis, its two ends on the tank straps
puts "ilfd_core: tank resistor, $tank_res_l um in $tank_res_segments segments"
set tank_seg [on_grid [expr {double($tank_res_l) / $tank_res_segments}]]
set tank_res_y [expr {$bank_top + 1.5 + $tank_seg / 2.0 + 2.28}]
place tank_res 0 $tank_res_y 0 sky130_fd_pr__res_high_po_0p35 w $res_w l $tank_seg nx $tank_res_segments guard 0
set xs {}
foreach j [integers 0 [expr {$tank_res_segments - 1}]] {lappend xs [body_x $j $tank_res_segments]}
set tank_res_end [res_pad_y $tank_res_y $tank_seg top]
chain_links $xs [res_pad_y $tank_res_y $tank_seg bottom] $tank_res_end
foreach x [list [lindex $xs 0] [lindex $xs end]] s {-1 1} {
    m2_tap $x $tank_res_end [expr {$s * $strap_x}]
    via 3 [expr {$s * $strap_x}] $tank_res_end
}
set strap_top [expr {$tank_res_end + 0.5}]
set tank_res_top [expr {$tank_res_y + $tank_seg / 2.0 + 2.28}]

# bias resistors of the off branches
puts "ilfd_core: off-branch bias, $off_res_segments segments a resistor"
set segments $off_res_segments
set seg_l [on_grid [expr {double($off_res_l) / $segments}]]
set bodies [expr {6 * $segments}]
set rb_y [expr {$tank_res_top + 1.5 + $seg_l / 2.0 + 2.28}]
place off_res 0 $rb_y 0 sky130_fd_pr__res_high_po_0p35 w $res_w l $seg_l nx $bodies guard 0
set rb_bottom [res_pad_y $rb_y $seg_l bottom]
set rb_top [res_pad_y $rb_y $seg_l top]
set res_order {a2 a1 a0 b0 b1 b2}
set r 0
foreach tag $res_order {
    set xs {}
    foreach j [integers [expr {$r * $segments}] [expr {($r + 1) * $segments - 1}]] {lappend xs [body_x $j $bodies]}
    if {[string index $tag 0] eq "b"} {set xs [lreverse $xs]}
    chain_links $xs $rb_top $rb_bottom
    dict set res_outer $tag [lindex $xs 0]
    dict set res_inner $tag [lindex $xs end]
    incr r
}
for {set k 0} {$k < 3} {incr k} {
    set y [expr {$rb_bottom + ($k - 1) * 0.6}]
    foreach side {a b} {
        set track [lindex [set ${side}_x] $k]
        set x [dict get $res_outer $side$k]
        vline m3 $track [dict get $track_bottom $k] [expr {$y + 0.25}] 0.5
        m2_tap $x $y $track
    }
    set y [expr {$rb_top + ($k - 1) * 0.6}]
    set xa [dict get $res_inner a$k]
    set xb [dict get $res_inner b$k]
    via 1 $xa $y
    via 1 $xb $y
    hline m2 $y $xa $xb 0.32
    dict set off_y $k $y
}

# mid-supply divider, vdd side right and vss side left, both ends of each at the bottom
puts "ilfd_core: mid-supply divider, $mid_res_segments segments a resistor"
set mid_seg [on_grid [expr {double($mid_res_l) / $mid_res_segments}]]
require {$mid_seg <= $seg_l} "a divider segment must not be longer than an off-branch segment"
set mid_res_y [expr {$rb_bottom + $mid_seg / 2.0 + 1.0}]
set mid_cross_y [expr {$rb_bottom - 1.5}]
set mid_inner_x [expr {[body_x [expr {$bodies - 1}] $bodies] + 2.0}]
set mid_center_x [expr {$mid_inner_x + ($mid_res_segments - 1) / 2.0 * $res_pitch}]
foreach s {1 -1} name {mid_res_vdd mid_res_vss} trunk [list $vdd_x $vss_x] {
    place $name [expr {$s * $mid_center_x}] $mid_res_y 0 sky130_fd_pr__res_high_po_0p35 w $res_w l $mid_seg nx $mid_res_segments guard 0
    set xs {}
    for {set j 0} {$j < $mid_res_segments} {incr j} {
        lappend xs [expr {$s * ($mid_inner_x + $j * $res_pitch)}]
    }
    chain_links $xs [res_pad_y $mid_res_y $mid_seg top] $rb_bottom
    if {$s < 0} {
        # low tap on the top link low_res_segments bodies from the vss end
        set j [expr {$mid_res_segments - $low_res_segments}]
        set low_x [expr {([lindex $xs [expr {$j - 1}]] + [lindex $xs $j]) / 2.0}]
        set low_y [res_pad_y $mid_res_y $mid_seg top]
        stack $low_x $low_y 1 3
    }
    m2_tap [lindex $xs end] $rb_bottom $trunk
    set x [lindex $xs 0]
    via 1 $x $rb_bottom
    vline m2 $x [expr {$mid_cross_y - 0.16}] $rb_bottom 0.32
}
hline m2 $mid_cross_y [expr {-$mid_inner_x}] $mid_inner_x 0.32

# off-branch inverters
set inverter_x [lindex $code_x 1]
# the pull-ups sit right of the off-node drops, so that their vdd strap crosses none of them
set load_x [expr {max($inverter_x + [ring_half 1 $inverter_l] + 1.5 + [ring_half 1 $load_l], 2.5)}]
set row_y [expr {$rb_y + $seg_l / 2.0 + 2.28 + 2.0}]
set first_row_y $row_y
set mid_x [expr {$load_x + 1.6}]
for {set k 0} {$k < 3} {incr k} {
    mos inverter$k $inverter_x $row_y 1 $inverter_w $inverter_l
    mos load$k $load_x $row_y 1 $load_w $load_l sky130_fd_pr__pfet_01v8

    # off node up to the row, then to both drains
    set off_x [lindex {0 -1.6 1.6} $k]
    via 2 $off_x [dict get $off_y $k]
    set y [expr {$row_y + 0.25}]
    vline m3 $off_x [dict get $off_y $k] [expr {$y + 0.25}] 0.4
    via 2 $off_x $y
    set x1 [col_x inverter$k 1]
    # The pull-up's columns are close, so its vias sit off their centres, outward.
    set x2 [expr {[col_x load$k 0] - 0.06}]
    via1_strip $x1 [expr {$row_y + 0.12}] [expr {$row_y + 0.38}]
    rect m2 [expr {min($x1, $off_x) - 0.19}] [expr {$row_y + 0.09}] [expr {max($x2, $off_x) + 0.19}] [expr {$row_y + 0.41}]
    rect m2 [expr {$x2 - 0.16}] [expr {$row_y - 0.16}] [expr {$x2 + 0.16}] [expr {$row_y + 0.41}]
    via1_pad $x2 $row_y

    # source to the low track, guard ring to vss below it
    set x [col_x inverter$k 0]
    via1_strip $x [expr {$row_y - 0.38}] [expr {$row_y - 0.12}]
    rect m2 $low_x [expr {$row_y - 0.41}] [expr {$x + 0.16}] [expr {$row_y - 0.09}]
    via 2 $low_x [expr {$row_y - 0.25}]
    set low_top [expr {$row_y - 0.25}]
    ring_via inverter$k left -1.05 -0.79
    rect m2 $vss_x [expr {$row_y - 1.08}] [expr {[ring_left inverter$k] + 0.16}] [expr {$row_y - 0.76}]
    stack $vss_x [expr {$row_y - 0.92}] 2 3

    # both gates to the code line
    set xc [lindex $code_x $k]
    m1_pad $inverter_x [pad_y inverter$k bottom]
    set y [pad_y inverter$k top]
    via1_pad $inverter_x $y
    hline m2 $y [expr {min($xc, $inverter_x) - 0.16}] [expr {$load_x + 0.16}] 0.32
    via 2 $xc $y
    set py [expr {$row_y + $load_w / 2.0 + 0.32}]
    via1_pad $load_x $py
    square m2 $load_x $py 0.32
    m1_pad $load_x [expr {$row_y - $load_w / 2.0 - 0.32}]

    # pull-up body to the vdd trunk
    ring_via load$k right -0.13 0.13
    rect m2 [expr {[ring_right load$k] - 0.16}] [expr {$row_y - 0.16}] $vdd_x [expr {$row_y + 0.16}]
    stack $vdd_x $row_y 2 3

    # pull-up source down to the mid track
    set cx [expr {[col_x load$k 1] + 0.06}]
    via1_pad $cx $row_y
    set y [expr {$row_y - 1.0}]
    rect m2 [expr {$cx - 0.16}] [expr {$y - 0.16}] [expr {$cx + 0.16}] [expr {$row_y + 0.16}]
    hline m2 $y [expr {$cx - 0.16}] $mid_x 0.32
    via 2 $mid_x $y
    set mid_top $y
    set row_y [expr {$row_y + 3.6}]
}
set top_y [expr {$row_y - 1.0}]

# mid track from the divider to the pull-ups
via 2 $mid_x $mid_cross_y
vline m3 $mid_x $mid_cross_y $mid_top 0.4

# low track from the divider's tap to the inverters' sources
vline m3 $low_x $low_y $low_top 0.4

# one well for the three pull-ups
rect nwell [expr {$load_x - 1.055}] [expr {$first_row_y - 1.595}] [expr {$load_x + 1.055}] [expr {$row_y - 3.6 + 1.595}]
foreach k {0 1 2} {
    vline m3 [lindex $code_x $k] [expr {[dict get $switch_bottom $k] - 0.25}] $top_y 0.4
}

# trunks and tank straps
foreach x [list $vss_x $vdd_x] {vline m3 $x 0 $top_y 1.0}
foreach s {-1 1} {vline m4 [expr {$s * $strap_x}] $strap_bottom $strap_top 2.0}

# ports
set port_index 0
# the divider labels its own ports where the core put them
proc pin {name layer x y} {
    global port_index pin_place
    incr port_index
    set pin_place($name) [list $layer $x $y]
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    paint $layer
    label $name c $layer
    port make $port_index
}
pin tankp m4 -$strap_x [expr {$strap_bottom + 1.0}]
pin tankn m4 $strap_x [expr {$strap_bottom + 1.0}]
pin inj m4 [expr {$coupling_x + $mim_top_x}] $coupling_y
pin ibias m3 $ibias_x [expr {[lindex $ibias_y 1] - 0.5}]
pin ibuf m2 $ibuf_x [expr {$cascode_y - $dev(sink_cascode,w) / 4.0}]
foreach k {0 1 2} {pin code$k m3 [lindex $code_x $k] [expr {$top_y - 0.3}]}
pin vdd m3 $vdd_x [expr {$top_y - 0.5}]
pin vss m3 $vss_x [expr {$top_y - 0.5}]

# Magic's second GDS write in one run drops the resistor implant from cells already written, so the
# divider's run leaves the core's GDS to the core's own run.
if {![info exists divider_top]} {
    file mkdir [file dirname $gds_out]
    gds write $gds_out
}
select top cell
set size [box size]
puts [format "ilfd_core: %.2f x %.2f um" [expr {[lindex $size 0] * 0.005}] [expr {[lindex $size 1] * 0.005}]]
# the divider script sources this one and goes on drawing
if {![info exists divider_top]} {quit -noprompt}
