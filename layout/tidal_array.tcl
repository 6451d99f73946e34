# ==============================================================================
# tidal_array.tcl  unit current-source array, drawn in Magic
# ==============================================================================
# Run from the project root:
#   LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile .../sky130A.magicrc layout/tidal_array.tcl

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

drc off
load tidal_array -silent
cellname filepath tidal_array $out_dir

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

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------
set unit_w      0.5
set unit_l      20.0
set pitch       1.0
set group_gap   1.5
set dummy_step  2.0
set row_pitch   21.7
set group_size  15
set groups      5
set row_units   [expr {$group_size * $groups}]
set active_rows 13
set centre_row  6
set x_origin    10.0

# vertical positions inside a row
set tap_bottom    0.0
set tap_top       0.41
set tap_li_bottom 0.04
set tap_li_top    0.37
set diff_bottom   0.70
set gate_bottom   [expr {$diff_bottom + 0.29}]
set gate_top      [expr {$gate_bottom + $unit_l}]
set diff_top      [expr {$gate_top + 0.29}]
set strap_bottom  10.0
set strap_top     10.5
set cut           0.17

proc unit_x {u} {
    global x_origin pitch group_gap group_size row_units dummy_step
    if {$u < 0} {
        return [expr {$x_origin - $dummy_step}]
    }
    if {$u >= $row_units} {
        return [expr {[unit_x [expr {$row_units - 1}]] + $dummy_step}]
    }
    return [expr {$x_origin + $u * $pitch + ($u / $group_size) * $group_gap}]
}

# centre of the gap after group g
proc gap_x {g} {
    global group_size unit_w pitch group_gap
    return [expr {[unit_x [expr {($g + 1) * $group_size - 1}]] + $unit_w + ($pitch - $unit_w + $group_gap) / 2.0}]
}

set left_edge  [unit_x -1]
set right_edge [expr {[unit_x $row_units] + $unit_w}]

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Each main source is four groups of 15 units: rows r and 12-r, columns c and
# 4-c, so every source has its centroid at the array centre. Cells 12 to 14
# take column 2 alone, in two row pairs each.
for {set r 0} {$r < $active_rows} {incr r} {
    for {set c 0} {$c < $groups} {incr c} {
        set slot($r,$c) ""
    }
}
for {set k 0} {$k < 12} {incr k} {
    set r [expr {$k % 6}]
    set c [expr {$k / 6}]
    foreach row [list $r [expr {12 - $r}]] {
        foreach col [list $c [expr {4 - $c}]] {
            set slot($row,$col) "src_m\[$k\]"
        }
    }
}
foreach k {12 13 14} {
    set r [expr {$k - 12}]
    foreach row [list $r [expr {12 - $r}] [expr {$r + 3}] [expr {9 - $r}]] {
        set slot($row,2) "src_m\[$k\]"
    }
}

# Centre row, unit by unit: top net and bottom net. The binary bits sit
# mirrored about the centre, the extra source and its eighth-unit chain in
# between. A unit whose top is vdd reaches the tap of the row above.
set centre {}
foreach {count top} {16 src_l[5] 8 src_l[4] 4 src_l[3] 2 src_l[2] 1 src_l[1] 1 src_l[0]} {
    for {set i 0} {$i < $count} {incr i} {
        lappend centre [list $top vdd]
    }
}
lappend centre {vdd xa} {src_x xa}
lappend centre {vdd h7} {h6 h7} {h6 h5} {h4 h5} {h4 h3} {h2 h3} {h2 h1} {src_x h1}
lappend centre {src_x xb} {vdd xb}
foreach {count top} {1 src_l[1] 2 src_l[2] 4 src_l[3] 8 src_l[4] 16 src_l[5]} {
    for {set i 0} {$i < $count} {incr i} {
        lappend centre [list $top vdd]
    }
}
if {[llength $centre] != $row_units} {
    error "centre row holds [llength $centre] units, not $row_units"
}

proc row_nets {r} {
    global centre centre_row row_units group_size slot
    if {$r == $centre_row} {
        return $centre
    }
    set nets {}
    for {set u 0} {$u < $row_units} {incr u} {
        lappend nets [list $slot($r,[expr {$u / $group_size}]) vdd]
    }
    return $nets
}

# Runs of units in row r whose top (side 0) or bottom (side 1) share a net,
# as {first last net}. Outside the centre row a run stops at a group edge.
proc net_runs {r side} {
    global centre_row row_units group_size
    set nets [row_nets $r]
    set runs {}
    set u 0
    while {$u < $row_units} {
        set net [lindex $nets $u $side]
        set v $u
        while {$v + 1 < $row_units && [lindex $nets [expr {$v + 1}] $side] eq $net \
                   && ($r == $centre_row || ($v + 1) % $group_size != 0)} {
            incr v
        }
        lappend runs [list $u $v $net]
        set u [expr {$v + 1}]
    }
    return $runs
}

# ------------------------------------------------------------------------------
# Drain strips and their columns
# ------------------------------------------------------------------------------
# A strip is a run of units whose tops share a net. Each strip of a port net
# needs a met2 column inside its own group column; strips of one net in one
# group column share a column where their units overlap.
set strips {}
for {set r 0} {$r < $active_rows} {incr r} {
    foreach run [net_runs $r 0] {
        lappend strips [concat $r $run]
    }
}

set tracks {}
foreach strip $strips {
    lassign $strip r first last net
    if {![string match src_* $net]} {
        continue
    }
    set col [expr {(($first + $last) / 2) / $group_size}]
    set lo [expr {max($first, $col * $group_size)}]
    set hi [expr {min($last, $col * $group_size + $group_size - 1)}]
    set merged 0
    for {set t 0} {$t < [llength $tracks]} {incr t} {
        lassign [lindex $tracks $t] tnet tcol tlo thi trows
        if {$tnet eq $net && $tcol == $col && $lo <= $thi && $tlo <= $hi} {
            lset tracks $t [list $net $col [expr {max($lo, $tlo)}] [expr {min($hi, $thi)}] [concat $trows $r]]
            set merged 1
            break
        }
    }
    if {!$merged} {
        lappend tracks [list $net $col $lo $hi [list $r]]
    }
}

# narrowest choices first
set tracks [lsort -command {apply {{a b} {
    expr {([lindex $a 3] - [lindex $a 2]) - ([lindex $b 3] - [lindex $b 2])}
}}} $tracks]
set placed {}
foreach track $tracks {
    lassign $track net col lo hi rows
    set spot ""
    for {set u $lo} {$u <= $hi} {incr u} {
        if {![info exists taken($u)]} {
            set spot $u
            break
        }
    }
    if {$spot eq ""} {
        error "no free column for $net in group column $col"
    }
    set taken($spot) 1
    lappend placed [list $net $spot [lsort -integer $rows]]
}

# ------------------------------------------------------------------------------
# Row painting
# ------------------------------------------------------------------------------
proc tap_stripe {base} {
    global left_edge right_edge tap_bottom tap_top tap_li_bottom tap_li_top cut row_units
    rect nsd [expr {$left_edge - 1.0}] [expr {$base + $tap_bottom}] [expr {$right_edge + 1.0}] [expr {$base + $tap_top}]
    rect li  [expr {$left_edge - 1.0}] [expr {$base + $tap_li_bottom}] [expr {$right_edge + 1.0}] [expr {$base + $tap_li_top}]
    rect m1  [expr {$left_edge - 6.0}] [expr {$base + $tap_li_bottom}] [expr {$right_edge + 6.0}] [expr {$base + $tap_li_top}]
    set y1 [expr {$base + 0.12}]
    set y2 [expr {$y1 + $cut}]
    for {set u -1} {$u <= $row_units} {incr u} {
        set x [expr {[unit_x $u] + 0.165}]
        rect nsc $x $y1 [expr {$x + $cut}] $y2
        if {$u % 3 == 0} {
            rect mcon $x $y1 [expr {$x + $cut}] $y2
        }
    }
}

# diffusion and contacts of one unit
proc unit {x base} {
    global unit_w diff_bottom diff_top gate_bottom gate_top cut
    rect pdiff $x [expr {$base + $diff_bottom}] [expr {$x + $unit_w}] [expr {$base + $diff_top}]
    rect pdc [expr {$x + 0.165}] [expr {$base + $diff_bottom + 0.06}] [expr {$x + 0.335}] [expr {$base + $diff_bottom + 0.06 + $cut}]
    rect pdc [expr {$x + 0.165}] [expr {$base + $diff_top - 0.06 - $cut}] [expr {$x + 0.335}] [expr {$base + $diff_top - 0.06}]
}

proc bottom_li {x1 x2 base} {
    global diff_bottom cut
    rect li [expr {$x1 + 0.165}] [expr {$base + $diff_bottom - 0.02}] [expr {$x2 + 0.335}] [expr {$base + $diff_bottom + 0.06 + $cut + 0.08}]
}

proc top_li {x1 x2 base} {
    global diff_top cut
    rect li [expr {$x1 + 0.165}] [expr {$base + $diff_top - 0.06 - $cut - 0.08}] [expr {$x2 + 0.335}] [expr {$base + $diff_top + 0.02}]
}

# source to the tap below
proc source_stub {x base} {
    global tap_li_bottom diff_bottom cut
    rect li [expr {$x + 0.165}] [expr {$base + $tap_li_bottom}] [expr {$x + 0.335}] [expr {$base + $diff_bottom + 0.06 + $cut + 0.08}]
}

# top contact to the tap of the next row
proc vdd_jumper {x base} {
    global diff_top cut row_pitch tap_li_top
    rect li [expr {$x + 0.165}] [expr {$base + $diff_top - 0.06 - $cut - 0.08}] [expr {$x + 0.335}] [expr {$base + $row_pitch + $tap_li_top}]
}

# poly contact tied down to the tap
proc poly_tie {x base} {
    global strap_bottom strap_top cut tap_li_bottom
    set y1 [expr {$base + ($strap_bottom + $strap_top - $cut) / 2.0}]
    rect pc $x $y1 [expr {$x + $cut}] [expr {$y1 + $cut}]
    rect li $x [expr {$base + $tap_li_bottom}] [expr {$x + $cut}] [expr {$y1 + $cut + 0.08}]
}

# poly contact onto the vbp strap
proc poly_strap {x base} {
    global strap_bottom strap_top cut
    set y1 [expr {$base + ($strap_bottom + $strap_top - $cut) / 2.0}]
    rect pc   $x $y1 [expr {$x + $cut}] [expr {$y1 + $cut}]
    rect li   $x [expr {$y1 - 0.08}] [expr {$x + $cut}] [expr {$y1 + $cut + 0.08}]
    rect mcon $x $y1 [expr {$x + $cut}] [expr {$y1 + $cut}]
}

proc dummy_row {base} {
    global row_units gate_bottom gate_top unit_w groups
    tap_stripe $base
    set x_first [unit_x -1]
    set x_last  [unit_x $row_units]
    rect poly [expr {$x_first - 0.8}] [expr {$base + $gate_bottom}] [expr {$x_last + $unit_w + 0.8}] [expr {$base + $gate_top}]
    for {set u -1} {$u <= $row_units} {incr u} {
        set x [unit_x $u]
        unit $x $base
        source_stub $x $base
    }
    top_li $x_first $x_last $base
    vdd_jumper $x_first $base
    vdd_jumper $x_last $base
    poly_tie [expr {$x_first - 0.7}] $base
    poly_tie [expr {$x_last + $unit_w + 0.53}] $base
    for {set g 0} {$g < $groups - 1} {incr g} {
        poly_tie [expr {[gap_x $g] - 0.085}] $base
        vdd_jumper [expr {[gap_x $g] - 0.25}] $base
    }
}

proc active_row {r base} {
    global row_units gate_bottom gate_top unit_w groups
    global strap_bottom strap_top left_edge right_edge
    tap_stripe $base

    # gate band on vbp, dummies on their own poly
    set x0 [unit_x 0]
    set x1 [expr {[unit_x [expr {$row_units - 1}]] + $unit_w}]
    rect poly [expr {$x0 - 0.6}] [expr {$base + $gate_bottom}] [expr {$x1 + 0.6}] [expr {$base + $gate_top}]
    for {set g 0} {$g < $groups - 1} {incr g} {
        poly_strap [expr {[gap_x $g] - 0.085}] $base
    }
    rect m1 [expr {$left_edge - 4.0}] [expr {$base + $strap_bottom}] [expr {$right_edge + 4.0}] [expr {$base + $strap_top}]

    foreach u [list -1 $row_units] side {-1 1} {
        set x [unit_x $u]
        if {$side < 0} {
            rect poly [expr {$x - 0.8}] [expr {$base + $gate_bottom}] [expr {$x + $unit_w + 0.13}] [expr {$base + $gate_top}]
            poly_tie [expr {$x - 0.7}] $base
        } else {
            rect poly [expr {$x - 0.13}] [expr {$base + $gate_bottom}] [expr {$x + $unit_w + 0.8}] [expr {$base + $gate_top}]
            poly_tie [expr {$x + $unit_w + 0.53}] $base
        }
        unit $x $base
        source_stub $x $base
        vdd_jumper $x $base
    }

    # units, then their top and bottom nets in runs
    for {set u 0} {$u < $row_units} {incr u} {
        unit [unit_x $u] $base
    }
    foreach side {0 1} {
        foreach run [net_runs $r $side] {
            lassign $run u v net
            if {$net eq "vdd"} {
                for {set w $u} {$w <= $v} {incr w} {
                    if {$side == 0} {
                        vdd_jumper [unit_x $w] $base
                    } else {
                        source_stub [unit_x $w] $base
                    }
                }
            } elseif {$side == 0} {
                top_li [unit_x $u] [unit_x $v] $base
            } else {
                bottom_li [unit_x $u] [unit_x $v] $base
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
proc row_base {r} {
    global row_pitch
    return [expr {($r + 1) * $row_pitch}]
}

dummy_row 0.0
for {set r 0} {$r < $active_rows} {incr r} {
    active_row $r [row_base $r]
}
dummy_row [row_base $active_rows]
set cap_base [row_base [expr {$active_rows + 1}]]
tap_stripe $cap_base
set array_top [expr {$cap_base + $tap_top}]

rect nwell [expr {$left_edge - 1.5}] -0.5 [expr {$right_edge + 1.5}] [expr {$array_top + 0.5}]

# ------------------------------------------------------------------------------
# Drain columns and port buses
# ------------------------------------------------------------------------------
set ports {vdd vbp}
for {set k 14} {$k >= 0} {incr k -1} { lappend ports "src_m\[$k\]" }
for {set k 5} {$k >= 0} {incr k -1} { lappend ports "src_l\[$k\]" }
lappend ports src_x

set bus_pitch  0.9
set bus_width  0.4
set bus_bottom [expr {$array_top + 1.5}]
for {set i 2} {$i < [llength $ports]} {incr i} {
    set bus_y([lindex $ports $i]) [expr {$bus_bottom + ($i - 2) * $bus_pitch}]
}
set bus_end [expr {$bus_bottom + ([llength $ports] - 2) * $bus_pitch}]

foreach track $placed {
    lassign $track net spot rows
    set xc [expr {[unit_x $spot] + 0.25}]
    foreach r $rows {
        set yc [expr {[row_base $r] + $diff_top - 0.06 - $cut / 2.0}]
        rect mcon [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
        rect m1   [expr {$xc - 0.2}] [expr {$yc - 0.21}] [expr {$xc + 0.2}] [expr {$yc + 0.21}]
        rect via1 [expr {$xc - 0.13}] [expr {$yc - 0.13}] [expr {$xc + 0.13}] [expr {$yc + 0.13}]
    }
    set y_low [expr {[row_base [lindex $rows 0]] + $diff_top - 0.06 - $cut / 2.0 - 0.21}]
    set yb $bus_y($net)
    rect m2 [expr {$xc - 0.15}] $y_low [expr {$xc + 0.15}] [expr {$yb + $bus_width}]
    rect via2 [expr {$xc - 0.14}] [expr {$yb + 0.06}] [expr {$xc + 0.14}] [expr {$yb + 0.34}]
    lappend bus_x($net) $xc
}

for {set i 2} {$i < [llength $ports]} {incr i} {
    set net [lindex $ports $i]
    set xs [lsort -real $bus_x($net)]
    set xa [expr {min([lindex $xs 0] - 0.3, [unit_x 0])}]
    set xb [expr {max([lindex $xs end] + 0.3, [unit_x 0] + 4.0)}]
    set yb $bus_y($net)
    rect m3 $xa $yb $xb [expr {$yb + $bus_width}]
    label_at $net m3 $xa $yb [expr {$xa + 1.0}] [expr {$yb + $bus_width}] [expr {$i + 1}]
}

# ------------------------------------------------------------------------------
# Supply and bias trunks
# ------------------------------------------------------------------------------
# vdd outside, vbp inside, on both sides
set trunk_top [expr {$bus_end + 1.0}]
foreach {net offset} {vdd 6.0 vbp 4.0} {
    foreach x [list [expr {$left_edge - $offset}] [expr {$right_edge + $offset - 0.6}]] {
        rect m2 $x -0.5 [expr {$x + 0.6}] $trunk_top
        if {$net eq "vdd"} {
            for {set r -1} {$r <= $active_rows + 1} {incr r} {
                set yc [expr {[row_base $r] + ($tap_li_bottom + $tap_li_top) / 2.0}]
                rect m1   $x [expr {$yc - 0.23}] [expr {$x + 0.6}] [expr {$yc + 0.23}]
                rect via1 [expr {$x + 0.17}] [expr {$yc - 0.13}] [expr {$x + 0.43}] [expr {$yc + 0.13}]
            }
        } else {
            for {set r 0} {$r < $active_rows} {incr r} {
                set yc [expr {[row_base $r] + ($strap_bottom + $strap_top) / 2.0}]
                rect via1 [expr {$x + 0.17}] [expr {$yc - 0.13}] [expr {$x + 0.43}] [expr {$yc + 0.13}]
            }
        }
    }
}

set x_vdd [expr {$left_edge - 6.0}]
set x_vbp [expr {$left_edge - 4.0}]
label_at vdd m2 $x_vdd [expr {$trunk_top - 1.0}] [expr {$x_vdd + 0.6}] $trunk_top 1
label_at vbp m2 $x_vbp [expr {$trunk_top - 1.0}] [expr {$x_vbp + 0.6}] $trunk_top 2

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
save
gds write $out_dir/tidal_array.gds
puts "tidal_array written to $out_dir"
quit -noprompt
