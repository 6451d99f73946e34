# ==============================================================================
# report.tcl  Slack, DRC and antenna figures of the routed block
# ==============================================================================

proc figure { name value } {
  puts "figure $name = $value"
}

# The timer gives a huge number where nothing is timed, and that is no pass.
proc checked_slack { kind min_max } {
  set slack [sta::worst_slack $min_max]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "$kind slack at corner $::env(TIDAL_CORNER) is not a number: $slack"
  }
  return $slack
}

proc require_register_paths { path_delay } {
  set paths [find_timing_paths -path_delay $path_delay \
    -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  if { [llength $paths] == 0 } {
    error "no $path_delay register path is timed at corner $::env(TIDAL_CORNER)"
  }
  foreach path $paths {
    if { abs([$path slack]) > 1e-3 } {
      error "a $path_delay register path at corner $::env(TIDAL_CORNER) has no slack"
    }
  }
}

set corner     $::env(TIDAL_CORNER)
set report_dir $::env(TIDAL_REPORT_DIR)

read_db $::env(TIDAL_ODB)
set block [ord::get_db_block]

# ------------------------------------------------------------------------------
# Routing and antenna checks
# ------------------------------------------------------------------------------
# Both run before anything else is loaded. check_drc run after extraction in
# the same session reported 2,454 shorts and spacing faults on a block that it
# found clean when run first.
if { $::env(TIDAL_PHYSICAL) } {
  set drc_report $report_dir/drc.rpt
  drt::check_drc -output_file $drc_report
  set category [$block findMarkerCategory DRC]
  if { $category == "NULL" } {
    error "check_drc left no marker category"
  }
  set markers [$category getMarkerCount]
  set stream  [open $drc_report]
  set listed  [regexp -all -line {^violation type:} [read $stream]]
  close $stream
  if { $markers != $listed } {
    error "check_drc marked $markers violations and listed $listed"
  }
  figure drc_violations $markers

  figure antenna_violations [check_antennas -report_file $report_dir/antenna.rpt]

  # Size
  set dbu        [$block getDbUnitsPerMicron]
  set cell_count 0
  set cell_area  0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set type   [$master getType]
    if { [$master isFiller] || $type == "CORE_WELLTAP" || [string match ENDCAP* $type] } {
      continue
    }
    incr cell_count
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
  set core_area [expr {double([[$block getCoreArea] area]) / $dbu / $dbu}]
  set die_area  [expr {double([[$block getDieArea] area]) / $dbu / $dbu}]

  figure cell_count      $cell_count
  figure cell_area_um2   [format %.1f $cell_area]
  figure die_area_um2    [format %.1f $die_area]
  figure utilisation_pct [format %.1f [expr {100.0 * $cell_area / $core_area}]]
}

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------
read_liberty $::env(TIDAL_LIB)
read_sdc $::env(TIDAL_SDC)
set_propagated_clock [all_clocks]

# The final routing is extracted afresh with the PDK's OpenRCX rules, max RC
# at the slow corner and min RC at the fast one.
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(TIDAL_RCX_RULES)
write_spef $report_dir/tidal_cal_$corner.spef
read_spef $report_dir/tidal_cal_$corner.spef

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
require_register_paths max
require_register_paths min

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  > $report_dir/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  > $report_dir/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $report_dir/electrical_$corner.rpt

figure setup_slack_${corner}_ns [format %.4f [checked_slack setup -max]]
figure hold_slack_${corner}_ns  [format %.4f [checked_slack hold -min]]
