# ==============================================================================
# tidal_switch.tcl  MSB cascode, steering switches and drivers
# ==============================================================================
# Run from the project root:
#   LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile .../sky130A.magicrc layout/tidal_switch.tcl

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

drc off
load tidal_switch -silent
cellname filepath tidal_switch $out_dir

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

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# diffusion or poly contact with its local interconnect
proc licon {type x y} {
    square $type $x $y 0.17
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    licon pc $x $y
}

proc mcon_at {x y} {
    square mcon $x $y 0.17
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via1_at {x y} {
    square via1 $x $y 0.26
    square m1 $x $y 0.32
    square m2 $x $y 0.32
}

proc via2_at {x y} {
    square via2 $x $y 0.28
    square m2 $x $y 0.4
    square m3 $x $y 0.4
}

# vertical local interconnect between two contacts
proc li_run {x y1 y2} {
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.165}] [expr {$x + 0.085}] [expr {$y2 + 0.165}]
}

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------
set steer_pitch 2.08
set x_out       1.35
set x_cal       [expr {$x_out + $steer_pitch}]
set x_dump      [expr {$x_cal + $steer_pitch}]
set y_steer     3.2
set cell_top    4.6
set cell_right  17.4

# driver strips, named by the net each drives, the first clear of the
# steering n-well
set x_drive_out  [expr {$x_dump + 1.69}]
set x_drive_nor  [expr {$x_drive_out + 2.85}]
set x_drive_cal  [expr {$x_drive_out + 4.34}]
set x_drive_dump [expr {$x_drive_out + 7.19}]

# driver rows
set n_bottom  0.75
set n_top     1.17
set n_contact 0.96
set p_bottom  2.4
set p_narrow  2.82
set p_wide    3.24
set p_contact 2.61
set y_input   1.55
set y_nor     2.0

# gate tracks on metal2, one per steering device
set track(out)  2.3
set track(cal)  2.75
set track(dump) 3.2

# ------------------------------------------------------------------------------
# Steering devices
# ------------------------------------------------------------------------------
# Each is the kit generator's default device (guard ring, gate contacts at both
# ends), as the replica copies in tidal_memory are, so the cal drain matches
# them. The generator's own instance is replaced by three copies of its cell,
# turned by 90 degrees so that each drain faces the top edge.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 steer_generated w 0.42 l 0.3 nf 1
set steer_cell [instance list celldef steer_generated]
select cell steer_generated
delete

foreach {name x} [list XMO $x_out XMK $x_cal XMD $x_dump] {
    box values 0 0 0 0
    getcell $steer_cell 90 child 0 0 parent ${x}um ${y_steer}um
    identify $name
}

# drain stubs to the port edge, source stubs down to nd
foreach x [list $x_out $x_cal $x_dump] {
    rect m1 [expr {$x - 0.1}] [expr {$y_steer + 0.3}] [expr {$x + 0.1}] $cell_top
    rect m1 [expr {$x - 0.115}] 1.9 [expr {$x + 0.115}] [expr {$y_steer - 0.3}]
}

# gates from the right-hand contact to their tracks
foreach {net x} [list out $x_out cal $x_cal dump $x_dump] {
    set xg [expr {$x + 0.53}]
    rect m1 [expr {$xg - 0.16}] [expr {$track($net) - 0.16}] [expr {$xg + 0.16}] [expr {$y_steer + 0.145}]
    via1_at $xg $track($net)
}

# the unused left gate contact is too small alone for metal1
foreach x [list $x_out $x_cal $x_dump] {
    square m1 [expr {$x - 0.53}] $y_steer 0.32
}

# guard rings to the vdd rail
foreach x [list [expr {$x_out - 0.8}] [expr {$x_out + 1.04}] [expr {$x_cal + 1.04}] [expr {$x_dump + 0.8}]] {
    square mcon $x 4.065 0.17
    rect m1 [expr {$x - 0.2}] 3.92 [expr {$x + 0.2}] 4.36
    square via1 $x 4.2 0.26
}

# ------------------------------------------------------------------------------
# Cascode XMC
# ------------------------------------------------------------------------------
# W 4 runs along x under the three sources, so the nd strap is the cascode's
# own drain strip.
set mc_left   [expr {$x_cal - 2.0}]
set mc_right  [expr {$x_cal + 2.0}]
set mc_gate   1.18
set mc_source [expr {$mc_gate - 0.145}]
set mc_drain  [expr {$mc_gate + 0.645}]
set y_vbc     [expr {$mc_gate + 0.25}]
rect pdiff $mc_left [expr {$mc_gate - 0.29}] $mc_right [expr {$mc_gate + 0.79}]
rect poly  [expr {$x_cal - 2.735}] $mc_gate [expr {$x_cal + 2.735}] [expr {$mc_gate + 0.5}]

for {set i 0} {$i < 12} {incr i} {
    set x [expr {$mc_left + 0.13 + $i * 0.34}]
    square pdc $x $mc_source 0.17
    square pdc $x $mc_drain 0.17
    if {$i % 2 == 0} {
        square mcon $x $mc_source 0.17
        square mcon $x $mc_drain 0.17
    }
}
foreach y [list $mc_source $mc_drain] {
    rect li [expr {$mc_left - 0.035}] [expr {$y - 0.085}] [expr {$mc_right + 0.035}] [expr {$y + 0.085}]
}
rect m1 [expr {$mc_left - 0.03}] [expr {$mc_source - 0.115}] [expr {$mc_right + 0.03}] [expr {$mc_source + 0.115}]
rect m1 [expr {$x_out - 0.115}] [expr {$mc_drain - 0.155}] [expr {$x_dump + 0.115}] [expr {$mc_drain + 0.125}]

# src down to the bottom edge
set y_src [expr {$mc_source - 0.135}]
rect m1 [expr {$x_cal - 0.16}] [expr {$y_src - 0.16}] [expr {$x_cal + 0.16}] [expr {$mc_source + 0.115}]
square via1 $x_cal $y_src 0.26
rect m2 [expr {$x_cal - 0.15}] 0 [expr {$x_cal + 0.15}] [expr {$y_src + 0.16}]

# vbc from both gate ends to the metal3 rail
foreach x [list [expr {$x_cal - 2.6}] [expr {$x_cal + 2.6}]] {
    licon pc $x $y_vbc
    square mcon $x $y_vbc 0.17
    via1_at $x $y_vbc
    via2_at $x $y_vbc
}
rect m3 0 [expr {$y_vbc - 0.2}] $cell_right [expr {$y_vbc + 0.2}]

# ------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------
# Columns, left to right: XNO/XPO (on), XNA/XPA (on), XNB/XPB (sel),
# XNK/XPK (sel), XND/XPD (nor). The L 2 pull-ups set the column width, and
# each n-channel gate sits under the end of its pull-up next to the shared
# output contact.

# n-channel strips
rect ndiff $x_drive_out $n_bottom [expr {$x_drive_out + 0.73}] $n_top
rect ndiff $x_drive_nor $n_bottom [expr {$x_drive_nor + 1.22}] $n_top
rect ndiff [expr {$x_drive_cal + 1.85}] $n_bottom [expr {$x_drive_cal + 2.58}] $n_top
rect ndiff [expr {$x_drive_dump + 1.85}] $n_bottom [expr {$x_drive_dump + 2.58}] $n_top

# p-channel strips
rect pdiff $x_drive_out $p_bottom [expr {$x_drive_out + 2.58}] $p_narrow
rect pdiff $x_drive_nor $p_bottom [expr {$x_drive_nor + 1.22}] $p_wide
rect pdiff $x_drive_cal $p_bottom [expr {$x_drive_cal + 2.58}] $p_narrow
rect pdiff $x_drive_dump $p_bottom [expr {$x_drive_dump + 2.58}] $p_narrow

# gates: L 2 pull-ups with a narrow leg down to their n-channel partner
foreach {x y_wide} [list $x_drive_out 1.40 $x_drive_cal 1.40 $x_drive_dump 1.80] {
    set leg [expr {$x == $x_drive_out ? $x + 0.29 : $x + 2.14}]
    rect poly [expr {$x + 0.29}] $y_wide [expr {$x + 2.29}] 2.95
    rect poly $leg 0.62 [expr {$leg + 0.15}] $y_wide
}
foreach x [list [expr {$x_drive_nor + 0.29}] [expr {$x_drive_nor + 0.78}]] {
    rect poly $x 0.62 [expr {$x + 0.15}] 3.37
}

# diffusion contacts: n row, then p row
foreach {origin offsets} [list $x_drive_out {0.145 0.585} $x_drive_nor {0.145 0.61 1.075} \
                               $x_drive_cal {1.995 2.435} $x_drive_dump {1.995 2.435}] {
    foreach offset $offsets {
        licon ndc [expr {$origin + $offset}] $n_contact
    }
}
foreach origin [list $x_drive_out $x_drive_cal $x_drive_dump] {
    licon pdc [expr {$origin + 0.145}] $p_contact
    licon pdc [expr {$origin + 2.435}] $p_contact
}
foreach x [list [expr {$x_drive_nor + 0.145}] [expr {$x_drive_nor + 1.075}]] {
    licon pdc $x 2.65
    licon pdc $x 2.99
}

# sources to the rails
foreach x [list [expr {$x_drive_out + 0.585}] [expr {$x_drive_nor + 0.145}] [expr {$x_drive_nor + 1.075}] \
               [expr {$x_drive_cal + 1.995}] [expr {$x_drive_dump + 1.995}]] {
    li_run $x 0.3 $n_contact
}
foreach {x y} [list [expr {$x_drive_out + 2.435}] $p_contact [expr {$x_drive_nor + 0.145}] 2.65 \
                    [expr {$x_drive_cal + 0.145}] $p_contact [expr {$x_drive_dump + 0.145}] $p_contact] {
    li_run $x $y 4.12
}

# outputs gout, gcal, gdump up to their tracks
foreach {net x} [list out [expr {$x_drive_out + 0.145}] cal [expr {$x_drive_cal + 2.435}] \
                      dump [expr {$x_drive_dump + 2.435}]] {
    li_run $x $n_contact $p_contact
    mcon_at $x $p_contact
    set y1 [expr {min($track($net), $p_contact - 0.145)}]
    set y2 [expr {max($track($net), $p_contact + 0.145)}]
    rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    via1_at $x $track($net)
}

# gate tracks from the steering devices
foreach {net x1 x2} [list out [expr {$x_out + 0.37}] [expr {$x_drive_out + 0.305}] \
                         cal [expr {$x_cal + 0.37}] [expr {$x_drive_cal + 2.595}] \
                         dump [expr {$x_dump + 0.37}] [expr {$x_drive_dump + 2.595}]] {
    rect m2 $x1 [expr {$track($net) - 0.15}] $x2 [expr {$track($net) + 0.15}]
}

# on and sel: gate contacts joined on local interconnect, fed from below
set x_on  [expr {$x_drive_out + 1.8}]
set x_sel [expr {$x_drive_out + 4.4}]
foreach {x1 x2 x_pin} [list [expr {$x_drive_out + 1.0}] [expr {$x_drive_nor + 0.365}] $x_on \
                            [expr {$x_drive_nor + 0.855}] [expr {$x_drive_cal + 0.86}] $x_sel] {
    poly_contact $x1 $y_input
    poly_contact $x2 $y_input
    rect li [expr {$x1 - 0.085}] [expr {$y_input - 0.085}] [expr {$x2 + 0.085}] [expr {$y_input + 0.085}]
    square mcon $x_pin $y_input 0.17
    via1_at $x_pin $y_input
    rect m2 [expr {$x_pin - 0.15}] 0 [expr {$x_pin + 0.15}] [expr {$y_input + 0.16}]
}

# nor: shared n drain, p drain and the dump inverter's gate
set x_nor_n [expr {$x_drive_nor + 0.61}]
set x_nor_p [expr {$x_drive_nor + 1.075}]
set x_nor_g [expr {$x_drive_dump + 0.9}]
mcon_at $x_nor_n $n_contact
mcon_at $x_nor_p 2.82
li_run $x_nor_p 2.65 2.99
rect poly [expr {$x_nor_g - 0.135}] [expr {$y_nor - 0.165}] [expr {$x_nor_g + 0.135}] [expr {$y_nor + 0.165}]
licon pc $x_nor_g $y_nor
mcon_at $x_nor_g $y_nor
rect m1 [expr {$x_nor_n - 0.115}] [expr {$n_contact - 0.145}] [expr {$x_nor_n + 0.115}] [expr {$y_nor + 0.115}]
rect m1 [expr {$x_nor_p - 0.115}] [expr {$y_nor - 0.115}] [expr {$x_nor_p + 0.115}] 2.965
rect m1 [expr {$x_nor_n - 0.115}] [expr {$y_nor - 0.115}] [expr {$x_nor_g + 0.115}] [expr {$y_nor + 0.115}]

# ------------------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------------------
rect nwell 0 [expr {$mc_gate - 0.47}] [expr {$x_dump + 1.305}] 4.47
rect nwell [expr {$x_dump + 1.19}] 2.22 [expr {$x_drive_dump + 2.86}] 4.47

# n-tap under the drivers' vdd strap
rect nsd [expr {$x_drive_out - 0.1}] 3.95 [expr {$x_drive_dump + 2.68}] 4.29
rect li  [expr {$x_drive_out - 0.1}] 3.95 [expr {$x_drive_dump + 2.68}] 4.29
rect m1  [expr {$x_drive_out - 0.2}] 3.9 [expr {$x_drive_dump + 2.78}] 4.35
for {set x [expr {$x_drive_out + 0.15}]} {$x < $x_drive_dump + 2.5} {set x [expr {$x + 0.5}]} {
    square nsc $x 4.12 0.17
    square mcon $x 4.12 0.17
    square via1 $x 4.2 0.26
}
rect m2 0 3.95 $cell_right 4.45

# p-tap under the vss rail
rect psd 0.2 0.125 [expr {$cell_right - 0.2}] 0.445
rect li  0.2 0.125 [expr {$cell_right - 0.2}] 0.445
rect m1  0 0 $cell_right 0.48
for {set x 0.45} {$x < $cell_right - 0.3} {set x [expr {$x + 0.5}]} {
    square psc $x 0.285 0.17
    square mcon $x 0.285 0.17
}

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------
label_at vdd  m2 0 3.95 0.5 4.45 1
label_at vss  m1 0 0 0.5 0.48 2
label_at vbc  m3 0 [expr {$y_vbc - 0.2}] 0.5 [expr {$y_vbc + 0.2}] 3
label_at src  m2 [expr {$x_cal - 0.15}] 0 [expr {$x_cal + 0.15}] 0.3 4
label_at out  m1 [expr {$x_out - 0.1}] [expr {$cell_top - 0.2}] [expr {$x_out + 0.1}] $cell_top 5
label_at dump m1 [expr {$x_dump - 0.1}] [expr {$cell_top - 0.2}] [expr {$x_dump + 0.1}] $cell_top 6
label_at cal  m1 [expr {$x_cal - 0.1}] [expr {$cell_top - 0.2}] [expr {$x_cal + 0.1}] $cell_top 7
label_at on   m2 [expr {$x_on - 0.15}] 0 [expr {$x_on + 0.15}] 0.3 8
label_at sel  m2 [expr {$x_sel - 0.15}] 0 [expr {$x_sel + 0.15}] 0.3 9

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
save
gds write $out_dir/tidal_switch.gds
puts "tidal_switch written to $out_dir"
quit -noprompt
