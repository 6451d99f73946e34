# ==============================================================================
# tidal_memory.tcl  current memory and compare-node replica, drawn in Magic
# ==============================================================================
# Run from the project root:
#   LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile .../sky130A.magicrc layout/tidal_memory.tcl

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

drc off
load tidal_memory -silent
cellname filepath tidal_memory $out_dir

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_at {name layer x1 y1 x2 y2 {index ""}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# contacts with their metal pads, by centre
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1   [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    rect m1   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2   [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3   [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3   [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4   [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A kit device centred on x y. The generator draws each device about its own
# origin inside a guard ring, and getcell puts the corner of the ring's
# outline on the box.
proc device {name type x y params {orient 0}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$params]
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    set half_x [expr {($x2 - $x1) / 400.0}]
    set half_y [expr {($y2 - $y1) / 400.0}]
    if {$orient == 90} {
        lassign [list $half_y $half_x] half_x half_y
    }
    set llx [expr {$x - $half_x}]
    set lly [expr {$y - $half_y}]
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    getcell $cell $orient
    identify $name
}

# The generator's gate pads fall short of the metal1 minimum area, so each is
# grown 0.06 um away from the channel.
proc gate_pads {x y outer {half 0.155}} {
    foreach side {-1 1} {
        set y1 [expr {$y + $side * ($outer - 0.23)}]
        set y2 [expr {$y + $side * ($outer + 0.06)}]
        rect m1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
    }
}

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# The cal side and the ref side are mirrored about the axis. The replica's
# copies sit just right of it, and a column of bare guard rings just left of
# it carries the cal line's twin of the replica strap.
set axis        62.6
set cal_x       58.0
set ref_x       [expr {2 * $axis - $cal_x}]
set dummy_x     [expr {$cal_x - 1.78}]
set copy_x      [expr {$axis + 0.865}]
set bare_x      [expr {$axis - 0.865}]
set mem_x       50.5
set mem_y       15.0
set top_edge    51.2
set right_edge  70.8

# device rows, the same on both sides
set cascode_y   5.4
set sample_y    10.0
set preset_y    [expr {$sample_y + 1.83 + 1.33}]
set dummy_y     [expr {$preset_y + 1.33 + 1.08}]

# copies of the switch cells' cal drains, each in its own abutting ring
set copies      22
set copy_pitch  2.08
set copy_bottom 3.0
proc copy_y {i} {
    global copy_bottom copy_pitch
    return [expr {$copy_bottom + $copy_pitch / 2.0 + $i * $copy_pitch}]
}
set copy_top    [expr {$copy_bottom + $copies * $copy_pitch}]

# compare node and replica lines, outside the rings
set line_in     1.20
set line_out    1.48
set cal_line    [list [expr {$bare_x - $line_out}] [expr {$bare_x - $line_in}]]
set ref_line    [list [expr {$copy_x + $line_in}] [expr {$copy_x + $line_out}]]
set line_bottom [expr {[copy_y 0] - 0.21}]
set line_top    49.46

# control channel between the memory transistor and the sample dummy
set pd_x        52.7
set pb_x        53.3
set sb_x        53.9
set sd_x        54.5

# ------------------------------------------------------------------------------
# Hold capacitor
# ------------------------------------------------------------------------------
# Drawn by hand, because the generator stops at 30 um. The bottom plate is
# vss and runs down to the vss rail.
set cap_x1 2.0
set cap_y1 3.0
set cap_x2 46.0
set cap_y2 47.0
rect m3     [expr {$cap_x1 - 0.4}] 0.0 [expr {$cap_x2 + 0.4}] [expr {$cap_y2 + 0.4}]
rect mimcap $cap_x1 $cap_y1 $cap_x2 $cap_y2
rect mimcc  [expr {$cap_x1 + 0.2}] [expr {$cap_y1 + 0.2}] [expr {$cap_x2 - 0.2}] [expr {$cap_y2 - 0.2}]
rect m4     [expr {$cap_x1 + 0.195}] [expr {$cap_y1 + 0.195}] [expr {$cap_x2 - 0.195}] [expr {$cap_y2 - 0.195}]

for {set x 4.0} {$x < $cap_x2} {set x [expr {$x + 6.0}]} {
    via2 $x 1.3
    rect m2 [expr {$x - 0.19}] 0.14 [expr {$x + 0.19}] 1.49
    via1 $x 0.3
}

# top plate out to a via stack clear of the bottom plate
set gate_y 20.6
rect m4 45.6 [expr {$gate_y - 0.6}] 48.9 [expr {$gate_y + 0.6}]
rect m3 47.45 [expr {$gate_y - 0.6}] 50.05 [expr {$gate_y + 0.6}]
via3 47.76 $gate_y
via3 48.36 $gate_y

# ------------------------------------------------------------------------------
# Memory transistor and cascode
# ------------------------------------------------------------------------------
# MM stands on end beside the capacitor, drain at the bottom. Its left gate
# strip takes the gate line, its right one the sample switch and dummy.
device MM nfet_01v8 $mem_x $mem_y {w 1 l 20 nf 1} 90
set gate_left [expr {$mem_x - 0.775}]
rect m2 [expr {$gate_left - 0.23}] 5.84 [expr {$gate_left + 0.23}] [expr {$gate_y + 0.3}]
foreach y {6.0 10.0 14.0 18.0 22.0 24.0} {
    via1 $gate_left $y
}
via2 $gate_left $gate_y
label_at gate m2 [expr {$gate_left - 0.16}] 7.0 [expr {$gate_left + 0.16}] 8.0

# source to its ring, ring to vss
set mem_top [expr {$mem_y + 10.145}]
rect li [expr {$mem_x - 0.3}] [expr {$mem_top + 0.085}] [expr {$mem_x + 0.3}] [expr {$mem_y + 10.63}]
mcon [expr {$mem_x - 1.0}] [expr {$mem_y - 10.715}]
rect m1 [expr {$mem_x - 1.115}] 0.3 [expr {$mem_x - 0.885}] [expr {$mem_y - 10.6}]

# drain to the cascode source (x)
set mem_drain [expr {$mem_y - 10.145}]
rect m1 [expr {$mem_x - 0.5}] 4.45 [expr {$mem_x + 0.5}] [expr {$mem_drain + 0.115}]
rect m1 [expr {$mem_x - 0.5}] 4.45 [expr {$cal_x - 0.53}] 4.75

device MC nfet_01v8 $cal_x $cascode_y {w 2 l 1 nf 1}
mcon [expr {$cal_x - 0.9}] [expr {$cascode_y - 1.785}]
rect m1 [expr {$cal_x - 1.015}] 0.3 [expr {$cal_x - 0.785}] [expr {$cascode_y - 1.7}]

# cascode gate down to the vbnc port
rect m1 [expr {$cal_x - 0.16}] 2.6 [expr {$cal_x + 0.16}] [expr {$cascode_y - 1.16}]
via1 $cal_x 2.76
rect m2 [expr {$cal_x - 0.16}] 0.0 [expr {$cal_x + 0.16}] 2.92

# ------------------------------------------------------------------------------
# Sample switch, its dummy and the presets
# ------------------------------------------------------------------------------
# The pMOS share one ladder of guard rings. SP, PC and DC are stacked, and DP
# sits beside SP on the gate side.
device SP pfet_01v8_lvt $cal_x   $sample_y {w 2 l 0.35 nf 1}
device DP pfet_01v8_lvt $dummy_x $sample_y {w 1 l 0.35 nf 1}
device PC pfet_01v8_lvt $cal_x   $preset_y {w 1 l 0.35 nf 1}
device DC pfet_01v8_lvt $cal_x   $dummy_y  {w 0.5 l 0.35 nf 1}
gate_pads $cal_x   $sample_y 1.435
gate_pads $dummy_x $sample_y 0.935
gate_pads $cal_x   $preset_y 0.935
gate_pads $cal_x   $dummy_y  0.685

# gate bar from MM's right strip through DP to the switch's hold side
rect m1 [expr {$mem_x + 0.66}] [expr {$sample_y - 0.5}] [expr {$cal_x - 0.205}] [expr {$sample_y + 0.5}]

# gates out to the control channel
proc gate_out {x y_pad to_x} {
    set x1 [expr {min($to_x - 0.16, $x - 0.155)}]
    set x2 [expr {max($to_x + 0.16, $x + 0.155)}]
    rect m1 $x1 [expr {$y_pad - 0.115}] $x2 [expr {$y_pad + 0.115}]
    via1 $to_x $y_pad
}
gate_out $cal_x   [expr {$sample_y + 1.32}] $sb_x
gate_out $dummy_x [expr {$sample_y - 0.82}] $sd_x
gate_out $cal_x   [expr {$preset_y + 0.82}] $pb_x
gate_out $cal_x   [expr {$dummy_y + 0.57}]  $pd_x

# preset source out to the vcmp crossing
rect m1 55.74 [expr {$preset_y - 0.2}] [expr {$cal_x - 0.205}] [expr {$preset_y + 0.2}]
via1 55.9 $preset_y
rect m2 55.74 [expr {$preset_y - 0.19}] 56.69 [expr {$preset_y + 0.19}]
via2 56.5 $preset_y

# DC with both sides on cal
proc shorted_dummy {x y} {
    rect m1 [expr {$x - 0.525}] [expr {$y - 0.25}] [expr {$x - 0.205}] [expr {$y + 0.25}]
    rect m1 [expr {$x + 0.205}] [expr {$y - 0.25}] [expr {$x + 0.525}] [expr {$y + 0.25}]
    via1 [expr {$x - 0.365}] $y
    via1 [expr {$x + 0.365}] $y
    rect m2 [expr {$x - 0.525}] [expr {$y - 0.16}] [expr {$x + 0.525}] [expr {$y + 0.16}]
}
shorted_dummy $cal_x $dummy_y

# ------------------------------------------------------------------------------
# Replica side
# ------------------------------------------------------------------------------
device RMC nfet_01v8     $ref_x $cascode_y {w 2 l 1 nf 1}
device RSP pfet_01v8_lvt $ref_x $sample_y  {w 2 l 0.35 nf 1}
device PR  pfet_01v8_lvt $ref_x $preset_y  {w 1 l 0.35 nf 1}
device DR  pfet_01v8_lvt $ref_x $dummy_y   {w 0.5 l 0.35 nf 1}
gate_pads $ref_x $sample_y 1.435
gate_pads $ref_x $preset_y 0.935
gate_pads $ref_x $dummy_y  0.685

# RMC gate to vss, RSP gate to vdd, both through their rings
rect li [expr {$ref_x - 0.085}] [expr {$cascode_y + 1.36}] [expr {$ref_x + 0.085}] [expr {$cascode_y + 1.7}]
rect li [expr {$ref_x - 0.085}] [expr {$sample_y + 1.405}] [expr {$ref_x + 0.085}] [expr {$sample_y + 1.745}]
mcon [expr {$ref_x + 0.9}] [expr {$cascode_y - 1.785}]
rect m1 [expr {$ref_x + 0.785}] 0.3 [expr {$ref_x + 1.015}] [expr {$cascode_y - 1.7}]

shorted_dummy $ref_x $dummy_y

# sources to vcmp on the right
set vcmp_x 68.76
rect m1 [expr {$ref_x + 0.53}]  [expr {$cascode_y - 1.0}] [expr {$vcmp_x + 0.16}] [expr {$cascode_y + 1.0}]
rect m1 [expr {$ref_x + 0.205}] [expr {$sample_y - 1.0}]  [expr {$vcmp_x + 0.16}] [expr {$sample_y + 1.0}]
rect m1 [expr {$ref_x + 0.205}] [expr {$preset_y - 0.5}]  [expr {$vcmp_x + 0.16}] [expr {$preset_y + 0.5}]
via1 $vcmp_x $cascode_y
via1 $vcmp_x $sample_y
via1 $vcmp_x [expr {$preset_y - 0.25}]
rect m2 [expr {$vcmp_x - 0.16}] [expr {$cascode_y - 0.16}] [expr {$vcmp_x + 0.16}] [expr {$preset_y + 0.19}]
rect m2 [expr {$vcmp_x - 0.16}] [expr {$preset_y - 0.19}] 69.33 [expr {$preset_y + 0.19}]
via2 69.14 $preset_y

# preset and dummy gates out to the right
gate_out $ref_x [expr {$preset_y + 0.82}] 69.6
gate_out $ref_x [expr {$dummy_y + 0.57}]  70.2

# ------------------------------------------------------------------------------
# Copies of the switch cells' cal drains, and the twin rings
# ------------------------------------------------------------------------------
# Each copy is the kit's default device, as the switch cell draws MK. RON
# (gate at vss, far side open) is the bottom one, the 21 off copies (gate at
# vdd through their rings) follow.
for {set i 0} {$i < $copies} {incr i} {
    set y [copy_y $i]
    set name [expr {$i == 0 ? "RON" : "RK$i"}]
    box values [expr {$copy_x - 0.865}]um [expr {$y - 1.04}]um [expr {$copy_x - 0.865}]um [expr {$y - 1.04}]um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w 0.42 l 0.3 nf 1
    gate_pads $copy_x $y 0.645 0.145
    if {$i > 0} {
        rect li [expr {$copy_x - 0.085}] [expr {$y + 0.615}] [expr {$copy_x + 0.085}] [expr {$y + 0.955}]
        rect m1 [expr {$copy_x - 0.5}] [expr {$y - 0.21}] [expr {$copy_x - 0.18}] [expr {$y + 0.21}]
        via1 [expr {$copy_x - 0.34}] $y
    }
}

# RON's gate down to the vss rail
set y [copy_y 0]
rect m1 [expr {$copy_x - 0.145}] 0.3 [expr {$copy_x + 0.145}] [expr {$y - 0.415}]

# A bare ring, as the generator draws the copy's guard ring and n-well.
proc bare_ring {x y} {
    rect nwell [expr {$x - 1.13}] [expr {$y - 1.305}] [expr {$x + 1.13}] [expr {$y + 1.305}]
    foreach side {-1 1} {
        set yo [expr {$y + $side * 1.04}]
        rect nsd [expr {$x - 0.95}] [expr {$yo - 0.085}] [expr {$x - 0.47}] [expr {$yo + 0.085}]
        rect nsd [expr {$x + 0.47}] [expr {$yo - 0.085}] [expr {$x + 0.95}] [expr {$yo + 0.085}]
        rect li  [expr {$x - 0.95}] [expr {$yo - 0.085}] [expr {$x - 0.47}] [expr {$yo + 0.085}]
        rect li  [expr {$x + 0.47}] [expr {$yo - 0.085}] [expr {$x + 0.95}] [expr {$yo + 0.085}]
        rect nsc [expr {$x - 0.47}] [expr {$yo - 0.085}] [expr {$x + 0.47}] [expr {$yo + 0.085}]
        set xo [expr {$x + $side * 0.865}]
        rect nsd [expr {$xo - 0.085}] [expr {$y - 0.955}] [expr {$xo + 0.085}] [expr {$y - 0.645}]
        rect nsd [expr {$xo - 0.085}] [expr {$y + 0.645}] [expr {$xo + 0.085}] [expr {$y + 0.955}]
        rect li  [expr {$xo - 0.085}] [expr {$y - 0.955}] [expr {$xo + 0.085}] [expr {$y - 0.645}]
        rect li  [expr {$xo - 0.085}] [expr {$y + 0.645}] [expr {$xo + 0.085}] [expr {$y + 0.955}]
        rect nsc [expr {$xo - 0.085}] [expr {$y - 0.645}] [expr {$xo + 0.085}] [expr {$y + 0.645}]
    }
}

# Every copy's drain reaches the ref line on its own bridge, and every bare
# ring gets the mirror image of that bridge on the cal line. Without the twin
# the replica alone would carry the strap's capacitance.
for {set i 0} {$i < $copies} {incr i} {
    set y [copy_y $i]
    bare_ring $bare_x $y
    rect m1 [expr {$copy_x + 0.18}] [expr {$y - 0.21}] [lindex $ref_line 0] [expr {$y + 0.21}]
    rect m1 [lindex $cal_line 1] [expr {$y - 0.21}] [expr {$bare_x - 0.18}] [expr {$y + 0.21}]
}

# the two lines, joined to their own side's devices by mirrored bridges
rect m1 [lindex $cal_line 0] $line_bottom [lindex $cal_line 1] $line_top
rect m1 [lindex $ref_line 0] $line_bottom [lindex $ref_line 1] $line_top
foreach {y half pad_in} [list $cascode_y 1.0 0.53 $sample_y 1.0 0.205 $preset_y 0.5 0.205 $dummy_y 0.25 0.205] {
    rect m1 [expr {$cal_x + $pad_in}] [expr {$y - $half}] [lindex $cal_line 0] [expr {$y + $half}]
    rect m1 [lindex $ref_line 1] [expr {$y - $half}] [expr {$ref_x - $pad_in}] [expr {$y + $half}]
}

# Trim plate on the replica line. The switch cells' extracted cal drains and
# wiring carry about 1.5 to 2.3 fF more than the copies and their bridges, so
# the replica line gets a metal1 plate of that size above the ref devices.
set trim_length 18.0
rect m1 [lindex $ref_line 1] 22.0 [expr {[lindex $ref_line 1] + 2.0}] [expr {22.0 + $trim_length}]

# Both device ladders take vdd from the copies' rings through li under the
# lines, mirrored.
set tie_y [expr {$dummy_y + 0.73}]
rect li [expr {$cal_x + 0.89}] $tie_y [expr {$bare_x - 0.865}] [expr {$tie_y + 0.17}]
rect li [expr {$copy_x + 0.865}] $tie_y [expr {$ref_x - 0.89}] [expr {$tie_y + 0.17}]

# vcmp over the copies' far sides
set vcmp_axis [expr {$copy_x - 0.34}]
rect m2 [expr {$vcmp_axis - 0.16}] [expr {[copy_y 1] - 0.16}] [expr {$vcmp_axis + 0.16}] $top_edge
via2 $vcmp_axis $preset_y

# ------------------------------------------------------------------------------
# Crossings on metal3
# ------------------------------------------------------------------------------
rect m3 56.33 [expr {$preset_y - 0.21}] 69.31 [expr {$preset_y + 0.21}]

set pb_y [expr {$preset_y + 1.55}]
via2 $pb_x $pb_y
rect m2 [expr {$pb_x - 0.16}] [expr {$preset_y + 0.66}] [expr {$pb_x + 0.16}] $pb_y
rect m3 [expr {$pb_x - 0.17}] [expr {$pb_y - 0.2}] 69.77 [expr {$pb_y + 0.2}]
rect m2 69.44 [expr {$preset_y + 0.66}] 69.76 $pb_y
via2 69.6 $pb_y

set pd_y [expr {$dummy_y + 1.23}]
via2 $pd_x $pd_y
rect m2 [expr {$pd_x - 0.16}] [expr {$dummy_y + 0.41}] [expr {$pd_x + 0.16}] $pd_y
rect m3 [expr {$pd_x - 0.17}] [expr {$pd_y - 0.2}] 70.37 [expr {$pd_y + 0.2}]
rect m2 70.04 [expr {$dummy_y + 0.41}] 70.36 $pd_y
via2 70.2 $pd_y

# ------------------------------------------------------------------------------
# Control inverters
# ------------------------------------------------------------------------------
# Four inverters above the memory transistor, nMOS row over a local vss rail,
# pMOS row under the vdd rail. I1 and I2 drive the sample switch and its
# dummy, I3 and I4 the presets and theirs. I3 and I4 take their drains on the
# left, so the outputs leave in the channel's order.
set inv_n_y 45.4
set inv_p_y 48.5
set inverters {I4 48.5 -1 I3 50.9 -1 I1 53.3 1 I2 55.7 1}
foreach {name x side} $inverters {
    device ${name}N nfet_01v8 $x $inv_n_y {w 0.42 l 0.15 nf 1}
    device ${name}P pfet_01v8 $x $inv_p_y {w 0.84 l 0.15 nf 1}
    gate_pads $x $inv_n_y 0.6 0.145
    gate_pads $x $inv_p_y 0.855 0.145
    set inv_x($name) $x
    set out_x($name) [expr {$x + $side * 0.6}]

    # sources to the rings
    set s0 [expr {$x - $side * 0.135}]
    set s1 [expr {$x - $side * 0.705}]
    rect li [expr {min($s0, $s1)}] [expr {$inv_n_y - 0.15}] [expr {max($s0, $s1)}] [expr {$inv_n_y + 0.15}]
    rect li [expr {min($s0, $s1)}] [expr {$inv_p_y - 0.15}] [expr {max($s0, $s1)}] [expr {$inv_p_y + 0.15}]

    # drains joined into the output
    set d0 [expr {$x + $side * 0.105}]
    set d1 [expr {$x + $side * 0.76}]
    set o0 [expr {$x + $side * 0.44}]
    rect m1 [expr {min($d0, $d1)}] [expr {$inv_n_y - 0.21}] [expr {max($d0, $d1)}] [expr {$inv_n_y + 0.21}]
    rect m1 [expr {min($d0, $d1)}] [expr {$inv_p_y - 0.42}] [expr {max($d0, $d1)}] [expr {$inv_p_y + 0.42}]
    rect m1 [expr {min($o0, $d1)}] [expr {$inv_n_y - 0.21}] [expr {max($o0, $d1)}] [expr {$inv_p_y + 0.42}]
    via1 $out_x($name) $inv_n_y

    # input, gate to gate
    rect m1 [expr {$x - 0.145}] [expr {$inv_n_y + 0.37}] [expr {$x + 0.145}] [expr {$inv_p_y - 0.625}]

    # rings to the rails
    mcon $x [expr {$inv_n_y - 0.995}]
    rect m1 [expr {$x - 0.115}] 43.3 [expr {$x + 0.115}] [expr {$inv_n_y - 0.995}]
    mcon $x [expr {$inv_p_y + 1.25}]
    rect m1 [expr {$x - 0.115}] [expr {$inv_p_y + 1.25}] [expr {$x + 0.115}] 50.3
}
rect nwell [expr {$inv_x(I4) - 1.055}] [expr {$inv_p_y - 1.515}] [expr {$inv_x(I2) + 1.055}] [expr {$inv_p_y + 1.515}]

# I1 into I2, I3 into I4
set chain_y 46.82
rect m1 [expr {$out_x(I1) - 0.16}] [expr {$chain_y - 0.14}] [expr {$inv_x(I2) + 0.145}] [expr {$chain_y + 0.14}]
rect m1 [expr {$inv_x(I4) - 0.145}] [expr {$chain_y - 0.14}] [expr {$out_x(I3) + 0.16}] [expr {$chain_y + 0.14}]

# inputs from the top edge
via1 $inv_x(I1) $chain_y
via1 $inv_x(I3) $chain_y
rect m2 [expr {$inv_x(I1) - 0.16}] $chain_y [expr {$inv_x(I1) + 0.16}] $top_edge
rect m2 [expr {$inv_x(I3) - 0.16}] $chain_y [expr {$inv_x(I3) + 0.16}] $top_edge

# outputs down the channel, jogging in the channel's order
proc channel {from_x to_x jog_y end_y} {
    global inv_n_y
    rect m2 [expr {$from_x - 0.16}] [expr {$jog_y - 0.16}] [expr {$from_x + 0.16}] $inv_n_y
    rect m2 [expr {min($from_x, $to_x) - 0.16}] [expr {$jog_y - 0.16}] [expr {max($from_x, $to_x) + 0.16}] [expr {$jog_y + 0.16}]
    rect m2 [expr {$to_x - 0.16}] [expr {$end_y - 0.16}] [expr {$to_x + 0.16}] [expr {$jog_y + 0.16}]
}
channel $out_x(I4) $pd_x 38.0 [expr {$dummy_y + 0.57}]
channel $out_x(I3) $pb_x 39.0 [expr {$preset_y + 0.82}]
channel $out_x(I1) $sb_x 39.0 [expr {$sample_y + 1.32}]
channel $out_x(I2) $sd_x 38.0 [expr {$sample_y - 0.82}]

# local vss rail from the capacitor's bottom plate
rect m3 46.0 43.2 46.75 44.0
via2 46.29 43.6
rect m2 46.1 43.41 47.34 43.79
via1 47.18 43.6
rect m1 47.02 43.3 [expr {$inv_x(I2) + 0.6}] 43.9

# ------------------------------------------------------------------------------
# Supplies and ports
# ------------------------------------------------------------------------------
rect m1 0.0 0.0 $right_edge 0.6
rect m1 47.0 50.0 $right_edge 50.6

# copies' rings up to vdd
foreach x [list [expr {$bare_x - 0.4}] [expr {$copy_x + 0.4}]] {
    mcon $x $copy_top
    rect m1 [expr {$x - 0.115}] $copy_top [expr {$x + 0.115}] 50.3
}

# lines up to the top edge on metal2
foreach line [list $cal_line $ref_line] {
    set x [expr {([lindex $line 0] + [lindex $line 1]) / 2.0}]
    via1 $x [expr {$line_top - 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$line_top - 0.32}] [expr {$x + 0.16}] $top_edge
    set port_x($line) $x
}

label_at vdd    m1 [expr {$right_edge - 1.0}] 50.0 $right_edge 50.6 1
label_at vss    m1 0.0 0.0 1.0 0.6 2
label_at cal    m2 [expr {$port_x($cal_line) - 0.16}] [expr {$top_edge - 0.5}] [expr {$port_x($cal_line) + 0.16}] $top_edge 3
label_at ref    m2 [expr {$port_x($ref_line) - 0.16}] [expr {$top_edge - 0.5}] [expr {$port_x($ref_line) + 0.16}] $top_edge 4
label_at vbnc   m2 [expr {$cal_x - 0.16}] 0.0 [expr {$cal_x + 0.16}] 0.5 5
label_at vcmp   m2 [expr {$vcmp_axis - 0.16}] [expr {$top_edge - 0.5}] [expr {$vcmp_axis + 0.16}] $top_edge 6
label_at sample m2 [expr {$inv_x(I1) - 0.16}] [expr {$top_edge - 0.5}] [expr {$inv_x(I1) + 0.16}] $top_edge 7
label_at preset m2 [expr {$inv_x(I3) - 0.16}] [expr {$top_edge - 0.5}] [expr {$inv_x(I3) + 0.16}] $top_edge 8

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
save
gds write $out_dir/tidal_memory.gds
puts "tidal_memory written to $out_dir"
quit -noprompt
