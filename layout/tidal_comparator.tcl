# ==============================================================================
# tidal_comparator.tcl  StrongARM comparator with output latch, drawn in Magic
# ==============================================================================
# Run from the project root:
#   LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile .../sky130A.magicrc layout/tidal_comparator.tcl

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

drc off
load tidal_comparator -silent
cellname filepath tidal_comparator $out_dir

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a rectangle and its mirror image about the vertical axis
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc label_at {name layer x1 y1 x2 y2 {index ""}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# source or drain contacts, left edge x
proc column {type x y1 y2} {
    set count [expr {int(($y2 - $y1 - 0.45) / 0.34 + 1e-6) + 1}]
    set span  [expr {$count * 0.34 - 0.17}]
    set first [expr {($y1 + $y2 - $span) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$first + $i * 0.34}]
        rect $type $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
    rect li $x [expr {$first - 0.08}] [expr {$x + 0.17}] [expr {$first + $span + 0.08}]
}

proc pair_column {type x y1 y2} {
    column $type $x $y1 $y2
    column $type [expr {-$x - 0.17}] $y1 $y2
}

# gate contact centred on (xc, yc)
proc gate_pad {xc yc} {
    rect poly [expr {$xc - 0.135}] [expr {$yc - 0.165}] [expr {$xc + 0.135}] [expr {$yc + 0.165}]
    rect pc   [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
    rect li   [expr {$xc - 0.085}] [expr {$yc - 0.165}] [expr {$xc + 0.085}] [expr {$yc + 0.165}]
}

proc pair_gate_pad {xc yc} {
    gate_pad $xc $yc
    gate_pad [expr {-$xc}] $yc
}

proc mcon_at {xc yc} {
    rect mcon [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}

# local interconnect to metal 2
proc via_stack {xc yc {contact 1}} {
    if {$contact} {
        mcon_at $xc $yc
    }
    rect m1   [expr {$xc - 0.16}] [expr {$yc - 0.13}] [expr {$xc + 0.16}] [expr {$yc + 0.13}]
    rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    rect m2   [expr {$xc - 0.15}] [expr {$yc - 0.16}] [expr {$xc + 0.15}] [expr {$yc + 0.16}]
}

# tap strip under a metal 1 rail
proc tap_strip {tap contact x1 x2 y} {
    rect $tap $x1 $y $x2 [expr {$y + 0.41}]
    rect li   $x1 [expr {$y + 0.04}] $x2 [expr {$y + 0.37}]
    rect m1   [expr {$x1 - 0.5}] [expr {$y + 0.04}] [expr {$x2 + 0.5}] [expr {$y + 0.37}]
    set count [expr {int(($x2 - $x1 - 0.24) / 0.34)}]
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$x1 + 0.12 + $i * 0.34}]
        rect $contact $x [expr {$y + 0.12}] [expr {$x + 0.17}] [expr {$y + 0.29}]
        if {$i % 3 == 0} {
            rect mcon $x [expr {$y + 0.12}] [expr {$x + 0.17}] [expr {$y + 0.29}]
        }
    }
}

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
set pair_w         4.0
set latch_n_w      3.0
set latch_p_w      2.0
set latch_l        0.3
set reset_l        0.3

# ------------------------------------------------------------------------------
# Floor plan (um), mirrored about x = 0
# ------------------------------------------------------------------------------
# From the bottom: substrate tap, input pair as a cross-quad in rows D and U,
# the drain straps, NMOS latch row F with the tail, PMOS latch row G, well
# tap, and the output latch with the strobe inverters in rows H and I.
set tap_x          8.4
set rail_x         8.4
set edge_x         8.9

set row_d          1.2
set row_u          [expr {$row_d + $pair_w + 1.6}]
set top_u          [expr {$row_u + $pair_w}]
set row_f          [expr {$top_u + 2.6}]
set top_f          [expr {$row_f + $latch_n_w}]
set row_g          [expr {$top_f + 1.45}]
set top_g          [expr {$row_g + $latch_p_w}]
set well_tap       [expr {$top_g + 0.3}]
set row_h_top      [expr {$well_tap + 1.75}]
set row_i          [expr {$row_h_top + 1.45}]
set top_tap        [expr {$row_i + 1.15}]

# tracks
set y_inn          [expr {$row_d + $pair_w + 0.615}]
set y_inp          [expr {$y_inn + 0.37}]
set y_shield_low   [expr {$top_u + 0.35}]
set y_dn           [expr {$y_shield_low + 0.6}]
set y_dp           [expr {$y_dn + 0.6}]
set y_shield_high  [expr {$y_dp + 0.6}]
set y_on           [expr {$top_f + 0.325}]
set y_clk          [expr {$y_on + 0.4}]
set y_op           [expr {$y_clk + 0.4}]
set y_q            [expr {$row_h_top + 0.325}]
set y_qb           [expr {$y_q + 0.4}]
set y_top          [expr {$y_qb + 0.4}]
set riser_x        2.5
set drain_x        6.4

# ------------------------------------------------------------------------------
# Substrate taps and vss rails
# ------------------------------------------------------------------------------
tap_strip psd psc -$tap_x $tap_x 0.0
tap_strip psd psc -$tap_x $tap_x $top_tap
foreach y [list 0.205 [expr {$row_f + 0.5}] [expr {$top_tap + 0.205}]] {
    pair via1 [expr {$rail_x - 0.13}] [expr {$y - 0.13}] [expr {$rail_x + 0.13}] [expr {$y + 0.13}]
}
pair m2 [expr {$rail_x - 0.15}] 0.04 [expr {$rail_x + 0.15}] [expr {$top_tap + 0.37}]

# ------------------------------------------------------------------------------
# Input pair, cross-quad
# ------------------------------------------------------------------------------
# Each quadrant holds two fingers of one device around its drain, with the
# tail at the centre and at both ends of the row: XM1 (inp) at upper left
# and lower right, XM2 (inn) at upper right and lower left.
foreach base [list $row_d $row_u] {
    set top [expr {$base + $pair_w}]
    rect ndiff -4.82 $base 4.82 $top
    pair poly 0.24 [expr {$base - 0.13}] 2.24 [expr {$top + 0.13}]
    pair poly 2.53 [expr {$base - 0.13}] 4.53 [expr {$top + 0.13}]
    pair_column ndc 2.30 $base $top
    pair_column ndc 4.59 $base $top
    column ndc -0.085 $base $top

    # dummies, every terminal on vss
    pair ndiff 5.09 $base 7.67 $top
    pair_column ndc 5.15 $base $top
    pair_column ndc 7.44 $base $top
}
set pad_dummy [expr {$row_d - 0.285}]
pair poly 5.38 [expr {$row_d - 0.13}] 7.38 [expr {$top_u + 0.13}]
pair_gate_pad 6.38 $pad_dummy
pair poly 6.245 $pad_dummy 6.515 $row_d
pair li 6.295 0.04 6.465 $pad_dummy
pair li 5.15 0.04 5.32 [expr {$top_u - 0.065}]
pair li 7.44 0.04 7.61 [expr {$top_u - 0.065}]

# The two fingers of a quadrant share a poly bar in the gap, lower row up
# and upper row down.
set pad_low  [expr {$row_d + $pair_w + 0.285}]
set pad_high [expr {$row_u - 0.285}]
pair poly 0.24 [expr {$row_d + $pair_w + 0.1}] 4.53 [expr {$row_d + $pair_w + 0.45}]
pair poly 0.24 [expr {$row_u - 0.45}] 4.53 [expr {$row_u - 0.1}]
pair_gate_pad 0.74 $pad_low
pair_gate_pad 1.74 $pad_high

# Each strap joins one pad of each row, and the two cross where the lower
# right stub of inp passes under inn. Both run the same length to their edge.
rect li -0.825 $pad_low -0.655 [expr {$y_inn + 0.115}]
rect li 0.655 $pad_low 0.825 [expr {$y_inp + 0.115}]
rect li -1.825 [expr {$y_inp - 0.115}] -1.655 $pad_high
rect li 1.655 [expr {$y_inn - 0.115}] 1.825 $pad_high
mcon_at -0.74 $y_inn
mcon_at 1.74 $y_inn
mcon_at 0.74 $y_inp
mcon_at -1.74 $y_inp
rect m1 -$edge_x [expr {$y_inp - 0.115}] 0.885 [expr {$y_inp + 0.115}]
rect m1 -0.885 [expr {$y_inn - 0.115}] $edge_x [expr {$y_inn + 0.115}]

# Tail: the centre column runs up to the tail switch, the end columns join
# across the gap and meet the centre under the lower row.
rect li -0.085 0.6 0.085 [expr {$row_f + 0.8}]
pair li 4.59 0.6 4.76 [expr {$top_u - 0.065}]
rect li -4.76 0.6 4.76 0.85

# ------------------------------------------------------------------------------
# Drain straps
# ------------------------------------------------------------------------------
# dp: upper left drain straight up to XN1, lower right drain by metal 2 over
# the dummies. dn mirrors it one track lower. The pair of straps sits
# between two vss shields at the same pitch, so that each strap has one
# strap and one shield beside it and neither sees the input gates.
set reset_x [expr {2.74 + $reset_l + 0.145}]
set strap_end [expr {$reset_x + 0.185}]
set mid_d [expr {$row_d + $pair_w / 2.0}]
pair li 2.30 [expr {$top_u - 0.3}] 2.47 [expr {$row_f + 0.3}]
foreach side {1 -1} {
    set x [expr {$side * 2.385}]
    set riser [expr {$side * $drain_x}]
    mcon_at $x $mid_d
    rect m1 [expr {min($x, $riser) - 0.16}] [expr {$mid_d - 0.13}] [expr {max($x, $riser) + 0.16}] [expr {$mid_d + 0.13}]
    rect via1 [expr {$riser - 0.13}] [expr {$mid_d - 0.13}] [expr {$riser + 0.13}] [expr {$mid_d + 0.13}]
}
pair m2 [expr {$drain_x - 0.15}] [expr {$mid_d - 0.16}] [expr {$drain_x + 0.15}] [expr {$y_dp + 0.15}]

rect m2 -$strap_end [expr {$y_dp - 0.15}] [expr {$drain_x + 0.15}] [expr {$y_dp + 0.15}]
rect m2 [expr {-$drain_x - 0.15}] [expr {$y_dn - 0.15}] $strap_end [expr {$y_dn + 0.15}]
via_stack -2.385 $y_dp
via_stack 2.385 $y_dn

# shields, tied to the dummy columns
foreach y [list $y_shield_low $y_shield_high] {
    pair m2 0 [expr {$y - 0.15}] [expr {$drain_x - 0.29}] [expr {$y + 0.15}]
    pair li 5.15 [expr {$top_u - 0.1}] 5.32 [expr {$y + 0.13}]
    via_stack 5.235 $y
    via_stack -5.235 $y
}

# Risers to the resets run on metal 3 from the lower strap, so that each
# passes over the other strap once.
foreach {x y} [list -$reset_x $y_dp $reset_x $y_dn] {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y_dn - 0.17}] [expr {$x + 0.17}] [expr {$row_g + 0.38}]
}

# ------------------------------------------------------------------------------
# Row F: XN1, tail switch XMT in two fingers, XN2, with substrate taps
# ------------------------------------------------------------------------------
set latch_gate [expr {2.24 - $latch_l}]
pair ndiff 1.65 $row_f 2.53 $top_f
pair poly $latch_gate [expr {$row_f - 0.13}] 2.24 [expr {$top_g + 0.13}]
pair_column ndc 2.30 $row_f $top_f
pair_column ndc 1.71 $row_f $top_f

set top_t [expr {$row_f + 1.0}]
rect ndiff -0.68 $row_f 0.68 $top_t
pair poly 0.24 [expr {$row_f - 0.13}] 0.39 [expr {$y_clk + 0.165}]
pair_column ndc 0.45 $row_f $top_t
column ndc -0.085 $row_f $top_t
rect poly -0.39 [expr {$y_clk - 0.165}] 0.39 [expr {$y_clk + 0.165}]
gate_pad 0.0 $y_clk

pair psd 0.95 $row_f 1.38 $top_f
pair_column psc 1.08 $row_f $top_f

set y_vss [expr {$row_f + 0.5}]
rect m1 [expr {-$rail_x - 0.18}] [expr {$y_vss - 0.13}] [expr {$rail_x + 0.18}] [expr {$y_vss + 0.13}]
foreach x {-1.165 -0.535 0.535 1.165} {
    mcon_at $x $y_vss
}

# ------------------------------------------------------------------------------
# Row G: XP1, XP2 and the resets XR1 to XR4
# ------------------------------------------------------------------------------
# One diffusion a side, W 0.42 at the resets and the full width at XP1 and
# XP2: dp XR3 vdd XP1 on XR1 vdd, mirrored for dn and op.
set reset_col [expr {$reset_x - 0.085}]
pair pdiff 2.65 $row_g [expr {$reset_col + 0.23}] [expr {$row_g + 0.42}]
pair pdiff 1.60 $row_g 2.65 $top_g
pair pdiff 0.87 $row_g 1.60 [expr {$row_g + 0.42}]
pair poly 2.74 [expr {$y_clk - 0.165}] [expr {2.74 + $reset_l}] [expr {$row_g + 0.55}]
pair poly 1.28 [expr {$y_clk - 0.165}] 1.43 [expr {$row_g + 0.55}]
set reset_pad [expr {2.74 + $reset_l / 2.0}]
pair_gate_pad $reset_pad $y_clk
pair_gate_pad 1.355 $y_clk

pair_column pdc $reset_col $row_g [expr {$row_g + 0.42}]
pair_column pdc 2.42 $row_g $top_g
pair_column pdc 1.71 $row_g $top_g
pair_column pdc 0.93 $row_g [expr {$row_g + 0.42}]
foreach x [list -$reset_x $reset_x] {
    set y [expr {$row_g + 0.21}]
    via_stack $x $y
    rect m2   [expr {$x - 0.15}] [expr {$y - 0.185}] [expr {$x + 0.15}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# vdd up to the well tap
pair li 2.42 [expr {$top_g - 0.3}] 2.59 [expr {$well_tap + 0.1}]
pair li 0.93 [expr {$row_g + 0.3}] 1.10 [expr {$well_tap + 0.1}]

# ------------------------------------------------------------------------------
# Latch cross-coupling and clock
# ------------------------------------------------------------------------------
# on and op each link their NMOS and PMOS drains and cross to the other
# side's gate on their own track. The clock track runs between them, so
# that its edge couples equally into both.
pair li 1.71 [expr {$top_f - 0.3}] 1.88 [expr {$row_g + 0.3}]
gate_pad -2.165 $y_op
gate_pad 2.165 $y_on
foreach x [list -$reset_pad -1.355 0.0 1.355 $reset_pad] {
    mcon_at $x $y_clk
}
set clk_end [expr {$reset_pad + 0.145}]
rect m1 -$clk_end [expr {$y_clk - 0.13}] $clk_end [expr {$y_clk + 0.13}]
mcon_at -1.795 $y_on
mcon_at 2.165 $y_on
rect m1 [expr {-$riser_x - 0.16}] [expr {$y_on - 0.13}] 2.31 [expr {$y_on + 0.13}]
mcon_at -2.165 $y_op
mcon_at 1.795 $y_op
rect m1 -2.31 [expr {$y_op - 0.13}] [expr {$riser_x + 0.16}] [expr {$y_op + 0.13}]

# Risers of on, op and clk to the output latch. All three start on the on
# track, so that each crosses both latch tracks.
foreach {x y} [list -$riser_x $y_on $riser_x $y_op 0.0 $y_clk] {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.15}] [expr {$y_on - 0.16}] [expr {$x + 0.15}] [expr {$y_top + 0.16}]
    via_stack $x $y_top [expr {$x == 0.0}]
}

# ------------------------------------------------------------------------------
# Well tap and n-well
# ------------------------------------------------------------------------------
tap_strip nsd nsc -$tap_x $tap_x $well_tap
rect nwell [expr {-$tap_x - 0.2}] [expr {$row_g - 0.75}] [expr {$tap_x + 0.2}] [expr {$row_h_top + 0.6}]

# ------------------------------------------------------------------------------
# Rows H and I: output latch XA1 to XB4, strobe inverters XS1 and XS2
# ------------------------------------------------------------------------------
# NAND A (on, qb) at the left and NAND B (op, q) mirrored at the right.
# Regions from outside in: q, vdd or na1, then q or vss.
set nand_h [expr {$row_h_top - 0.42}]
set nand_i [expr {$row_i + 0.42}]
pair pdiff 2.155 $nand_h 3.695 $row_h_top
pair ndiff 2.155 $row_i 3.695 $nand_i
pair poly 2.595 [expr {$nand_h - 0.13}] 2.745 [expr {$nand_i + 0.13}]
pair poly 3.105 [expr {$nand_h - 0.13}] 3.255 [expr {$nand_i + 0.13}]
pair_column pdc 3.465 $nand_h $row_h_top
pair_column pdc 2.84 $nand_h $row_h_top
pair_column pdc 2.215 $nand_h $row_h_top
pair_column ndc 3.465 $row_i $nand_i
pair_column ndc 2.215 $row_i $nand_i
pair li 3.465 [expr {$nand_h + 0.045}] 3.635 [expr {$nand_i - 0.045}]
pair li 2.84 $well_tap 3.01 [expr {$nand_h + 0.1}]
pair li 2.215 [expr {$nand_i - 0.1}] 2.385 [expr {$top_tap + 0.1}]
rect li -2.385 [expr {$nand_h + 0.045}] -2.215 [expr {$y_q + 0.085}]
rect li 2.215 [expr {$nand_h + 0.045}] 2.385 [expr {$y_qb + 0.085}]
gate_pad -3.18 $y_top
gate_pad 3.18 $y_top
gate_pad -2.67 $y_qb
gate_pad 2.67 $y_q

# XS1: sb, gate, vss or vdd
set s1_h [expr {$row_h_top - 0.84}]
set s1_i [expr {$row_i + 0.42}]
rect pdiff -1.885 $s1_h -0.95 $row_h_top
rect ndiff -1.885 $row_i -0.95 $s1_i
rect poly -1.39 [expr {$s1_h - 0.13}] -1.24 [expr {$s1_i + 0.13}]
column pdc -1.77 $s1_h $row_h_top
column pdc -1.18 $s1_h $row_h_top
column ndc -1.77 $row_i $s1_i
column ndc -1.18 $row_i $s1_i
rect li -1.77 [expr {$s1_h + 0.08}] -1.60 [expr {$s1_i - 0.08}]
rect li -1.18 $well_tap -1.01 [expr {$s1_h + 0.2}]
rect li -1.18 [expr {$s1_i - 0.1}] -1.01 [expr {$top_tap + 0.1}]

# strobe gate contact above the NMOS, off the latch tracks
set y_strobe [expr {$row_i + 0.74}]
rect poly -1.685 [expr {$y_strobe - 0.165}] -1.24 [expr {$y_strobe + 0.165}]
rect poly -1.39 $s1_i -1.24 $y_strobe
gate_pad -1.55 $y_strobe
via_stack -1.55 $y_strobe
rect m2 -1.70 $y_strobe -1.40 [expr {$top_tap + 0.75}]

# XS2 in two fingers around clk on the axis
set s2_h [expr {$row_h_top - 1.0}]
set s2_i [expr {$row_i + 0.5}]
rect pdiff -0.68 $s2_h 0.68 $row_h_top
rect ndiff -0.68 $row_i 0.68 $s2_i
pair poly 0.24 [expr {$s2_h - 0.13}] 0.39 [expr {$s2_i + 0.13}]
pair_column pdc 0.45 $s2_h $row_h_top
column pdc -0.085 $s2_h $row_h_top
pair_column ndc 0.45 $row_i $s2_i
column ndc -0.085 $row_i $s2_i
rect li -0.085 [expr {$s2_h + 0.1}] 0.085 [expr {$s2_i - 0.1}]
pair li 0.45 $well_tap 0.62 [expr {$s2_h + 0.2}]
pair li 0.45 [expr {$s2_i - 0.1}] 0.62 [expr {$top_tap + 0.1}]
rect poly -0.735 [expr {$y_qb - 0.165}] 0.39 [expr {$y_qb + 0.165}]
gate_pad -0.6 $y_qb

# sb to the XS2 gate, below the XS1 gate pad
rect li -1.77 [expr {$y_q - 0.085}] -0.515 [expr {$y_q + 0.085}]
rect li -0.685 [expr {$y_q - 0.085}] -0.515 $y_qb

# q and qb cross between the NANDs, q out at the left edge
foreach x {-3.55 -2.30 2.67} {
    mcon_at $x $y_q
}
rect m1 -$edge_x [expr {$y_q - 0.13}] 2.815 [expr {$y_q + 0.13}]
foreach x {-2.67 2.30 3.55} {
    mcon_at $x $y_qb
}
rect m1 -2.815 [expr {$y_qb - 0.13}] 3.695 [expr {$y_qb + 0.13}]

# on and op land on their NAND gates
mcon_at -3.18 $y_top
mcon_at 3.18 $y_top
pair m1 [expr {$riser_x - 0.16}] [expr {$y_top - 0.13}] 3.325 [expr {$y_top + 0.13}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set left [expr {-$edge_x}]
label_at vdd    m1 $left [expr {$well_tap + 0.04}] [expr {$left + 0.3}] [expr {$well_tap + 0.37}] 1
label_at vss    m1 $left 0.04 [expr {$left + 0.3}] 0.37 2
label_at inp    m1 $left [expr {$y_inp - 0.115}] [expr {$left + 0.3}] [expr {$y_inp + 0.115}] 3
label_at inn    m1 [expr {$edge_x - 0.3}] [expr {$y_inn - 0.115}] $edge_x [expr {$y_inn + 0.115}] 4
label_at strobe m2 -1.70 [expr {$top_tap + 0.45}] -1.40 [expr {$top_tap + 0.75}] 5
label_at q      m1 $left [expr {$y_q - 0.13}] [expr {$left + 0.3}] [expr {$y_q + 0.13}] 6

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
save
gds write $out_dir/tidal_comparator.gds
puts "tidal_comparator written to $out_dir"
quit -noprompt
