# ==============================================================================
# extract_merged.tcl  array extraction with parallel units merged
# ==============================================================================
# Run from the project root:
#   LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile .../sky130A.magicrc layout/extract_merged.tcl

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
set work_dir $out_dir/merged
file mkdir $work_dir
cd $work_dir

drc off
addpath ..
load tidal_array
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
ext2spice merge aggressive
ext2spice -o tidal_array_merged.spice

# Magic gives a merged group M=N alone. The kit scales mismatch by mult, so
# every merged device gets mult=N as well, and the group keeps its spread.
set handle [open tidal_array_merged.spice r]
set text [read $handle]
close $handle
set text [regsub -all {(?i) M=([0-9]+)} $text { mult=\1 m=\1}]

# The substrate is ground. Left as Magic's floating VSUBS, it makes the
# operating point singular, and ngspice then falls back to a transient one.
set text [regsub -all {\mVSUBS\M} $text 0]
set handle [open ../tidal_array_merged.spice w]
puts -nonewline $handle $text
close $handle

puts "tidal_array_merged written to $out_dir"
quit -noprompt
