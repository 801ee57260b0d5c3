# InilockDivider layout

# draw the core first, in the same Magic run
set divider_top 1
source layout/ilfd_core.tcl
set core_top [expr {[lindex $size 1] * 0.005}]

# buffer sizes, um
set buffer_w 4
set buffer_l 0.26
set buffer_load_w 1.41
set buffer_load_l 19
# the generator draws two 1.41 um bodies 1.89 um apart
set load_pitch 1.89

set gds_out build/layout/ilfd.gds
set lef_out build/layout/ilfd.lef

load ilfd
box 0um 0um 0um 0um
getcell ilfd_core child 0 0 parent 0um 0um

# rows above the core: tank taps, then the buffer's sink line, then the buffer
set tap_y [expr {$core_top + 1.0}]
set ibuf_y [expr {$tap_y + 1.4}]
set buffer_y [expr {$ibuf_y + $buffer_w / 2.0 + 1.7}]
set tap_x 2.5
set ibuf_route_x -20.5

# input pair: dummy, tankp finger, tankn finger, dummy, on one diffusion
# A gate of 0.26 um is contacted at both ends, so both inputs are tapped from the top and the pair is
# mirror-symmetric about the axis, like the tank straps.
puts "ilfd: buffer pair, two fingers of $buffer_w um with a dummy at each end"
mos buffer_pair 0 $buffer_y 4 $buffer_w $buffer_l
foreach {i k edge} [list 1 0 [ring_left buffer_pair] 4 4 [ring_right buffer_pair]] {
    tie_dummy buffer_pair $i $k
    column_metal buffer_pair $k
    set x [col_x buffer_pair $k]
    rect m1 [expr {min($x, $edge) - 0.115}] [expr {$buffer_y - 0.5}] [expr {max($x, $edge) + 0.115}] [expr {$buffer_y + 0.5}]
}

# pads that nothing else reaches, grown to the least m1 area
foreach {i side} {1 top 4 top 2 bottom 3 bottom} {
    set x [finger_x buffer_pair $i]
    set y [pad_y buffer_pair $side]
    rect m1 [expr {$x - 0.145}] [expr {$y - [side_sign $side] * 0.115}] [expr {$x + 0.145}] [expr {$y + [side_sign $side] * 0.235}]
}

# drains up to the outputs, shared source down to the sink
set out_x [expr {$load_pitch / 2.0}]
strap buffer_pair 1 0.2 0.7 [expr {-$out_x - 0.25}]
strap buffer_pair 3 0.2 0.7 {} [expr {$out_x + 0.25}]
strap buffer_pair 2 -0.7 -0.2
foreach s {-1 1} {via 2 [expr {$s * $out_x}] [expr {$buffer_y + 0.45}]}

# gates to the tank taps, each on its own side
set buffer_gate_y [outer_y buffer_pair top]
foreach {i s} {2 -1 3 1} {
    set x [finger_x buffer_pair $i]
    rect m1 [expr {$x - 0.145}] [pad_y buffer_pair top] [expr {$x + 0.145}] $buffer_gate_y
    rect m1 [expr {$x - 0.16}] [expr {$buffer_gate_y - 0.13}] [expr {$x + 0.16}] [expr {$buffer_gate_y + 0.13}]
    square via1 $x $buffer_gate_y 0.26
    hline m2 $buffer_gate_y [expr {$x - $s * 0.16}] [expr {$s * ($tap_x + 0.19)}] 0.32
    via 2 [expr {$s * $tap_x}] $buffer_gate_y
}

# tank taps: each strap runs up past the core and in to the pair, one the mirror image of the other
foreach s {-1 1} {
    vline m4 [expr {$s * $strap_x}] [expr {$strap_top - 0.5}] [expr {$tap_y + 0.3}] 0.8
    hline m4 $tap_y [expr {$s * ($strap_x + 0.4)}] [expr {$s * $tap_x}] 0.6
    via 3 [expr {$s * $tap_x}] $tap_y
    vline m3 [expr {$s * $tap_x}] $tap_y $buffer_gate_y 0.4
}

# sink from the core's cascode, round the core's left side on m4
set ibuf_pin_y [expr {$cascode_y - $dev(sink_cascode,w) / 4.0}]
stack $ibuf_x $ibuf_pin_y 2 4
hline m4 $ibuf_pin_y [expr {$ibuf_route_x - 0.3}] $ibuf_x 0.6
vline m4 $ibuf_route_x $ibuf_pin_y [expr {$ibuf_y + 0.3}] 0.6
hline m4 $ibuf_y [expr {$ibuf_route_x - 0.3}] 0 0.6
stack 0 $ibuf_y 2 4
vline m2 0 $ibuf_y [expr {$buffer_y - 0.45}] 0.32

# guard ring to vss
ring_via buffer_pair left -1.45 -1.13
rect m2 $vss_x [expr {$buffer_y - 1.48}] [expr {[ring_left buffer_pair] + 0.16}] [expr {$buffer_y - 1.1}]
via 2 $vss_x [expr {$buffer_y - 1.29}]

# loads: two matched bodies side by side, symmetric about the axis
# half the generator's body: the resistor and its 2.28 um of contact heads
set load_half [expr {$buffer_load_l / 2.0 + 2.28}]
set load_y [expr {$buffer_y + $buffer_w / 2.0 + 0.995 + 1.5 + $load_half}]
puts "ilfd: buffer loads, $buffer_load_w x $buffer_load_l um"
place buffer_load 0 $load_y 0 sky130_fd_pr__res_high_po_1p41 w $buffer_load_w l $buffer_load_l nx 2 guard 0
set load_bottom [res_pad_y $load_y $buffer_load_l bottom]
set load_top [res_pad_y $load_y $buffer_load_l top]
set cell_top [expr {$load_y + $load_half + 1.0}]
foreach s {-1 1} {
    stack [expr {$s * $out_x}] $load_bottom 1 3
    vline m3 [expr {$s * $out_x}] [expr {$buffer_y + 0.45}] $cell_top 0.4
    square via1 [expr {$s * $out_x}] $load_top 0.26
}
hline m2 $load_top [expr {-$out_x - 0.3}] $vdd_x 0.4
via 2 $vdd_x $load_top

# trunks and code lines up to the divider's top edge
vline m3 $vss_x [expr {$core_top - 0.5}] $cell_top 1.0
vline m3 $vdd_x [expr {$core_top - 0.5}] $cell_top 1.0
foreach k {0 1 2} {vline m3 [lindex $code_x $k] [expr {$core_top - 0.5}] $cell_top 0.4}

# ports
set port_index 0
pin vdd m3 $vdd_x [expr {$cell_top - 0.5}]
pin vss m3 $vss_x [expr {$cell_top - 0.5}]
pin inj {*}$pin_place(inj)
pin ibias {*}$pin_place(ibias)
foreach k {0 1 2} {pin code$k m3 [lindex $code_x $k] [expr {$cell_top - 0.3}]}
pin tankp {*}$pin_place(tankp)
pin tankn {*}$pin_place(tankn)
pin outp m3 $out_x [expr {$cell_top - 0.3}]
pin outn m3 -$out_x [expr {$cell_top - 0.3}]

gds write $gds_out

# abstract for the level above, size and pins
lef write $lef_out
select top cell
set size [box size]
puts [format "ilfd: wrote %s and %s, %.2f x %.2f um" $gds_out $lef_out [expr {[lindex $size 0] * 0.005}] [expr {[lindex $size 1] * 0.005}]]
quit -noprompt
