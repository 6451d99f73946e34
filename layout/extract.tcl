# ==============================================================================
# extract.tcl  capacitance-only extraction of one drawn block
# ==============================================================================
# Run from the project root, with CELL the block and OUTPUT the netlist's name:
#   CELL=tidal_array OUTPUT=tidal_array_merged MERGE=1 LAYOUT_DIR=build/layout \
#       magic -dnull -noconsole -rcfile .../sky130A.magicrc layout/extract.tcl
# MERGE=1 merges parallel devices, DISTRIBUTE=1 shares junctions among devices.

set out_dir  [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
set cell     $::env(CELL)
set output   $::env(OUTPUT)
set merge    [expr {[info exists ::env(MERGE)] && $::env(MERGE) eq "1"}]
set distribute [expr {[info exists ::env(DISTRIBUTE)] && $::env(DISTRIBUTE) eq "1"}]
set work_dir $out_dir/$output
file mkdir $work_dir
cd $work_dir

drc off
gds read ../$cell.gds
load $cell
select top cell

# Every extraction option stays on (coupling included) but resistance.
# `extract no all` followed by `extract do capacitance` and `extract do
# coupling` gave coupling capacitors hundreds of times too large.
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice format ngspice
if {$merge} {
    ext2spice merge aggressive
}

# A dummy whose source and drain share one net otherwise takes that net's
# whole diffusion on one terminal, on top of the devices that own it.
if {$distribute} {
    ext2spice -d -o $output.spice
} else {
    ext2spice -o $output.spice
}

# Magic gives a merged group M=N alone. The kit scales mismatch by mult, so
# every merged device gets mult=N as well, and the group keeps its spread.
set handle [open $output.spice r]
set text [read $handle]
close $handle
set text [regsub -all {(?i) M=([0-9]+)} $text { mult=\1 m=\1}]

# The substrate is ground. Left as Magic's floating VSUBS, it makes the
# operating point singular, and ngspice then falls back to a transient one.
set text [regsub -all {\mVSUBS\M} $text 0]
set handle [open ../$output.spice w]
puts -nonewline $handle $text
close $handle

puts "$output written to $out_dir"
quit -noprompt
