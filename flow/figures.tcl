# ==============================================================================
# figures.tcl   routed slack, checks and area of the lane logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Routed design at both corners
# ------------------------------------------------------------------------------

define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

foreach corner {slow fast} {
  puts [format "setup_%s = %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "hold_%s = %.4f"  $corner [sta::worst_slack -min -corner $corner]]
}

# sta::max_fanout_violation_count crashes in this OpenROAD, so each limit is
# counted from the violator report instead.
foreach limit {slew capacitance fanout} {
  sta::redirect_string_begin
  report_check_types -max_$limit -violators
  set violators [sta::redirect_string_end]
  puts "max_${limit}_violations = [regexp -all {VIOLATED} $violators]"
}

# ------------------------------------------------------------------------------
# Cells and area
# ------------------------------------------------------------------------------

set block [ord::get_db_block]
set cells 0
set area  0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master getType] == "CORE_SPACER" } {
    continue
  }
  incr cells
  set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] \
                         * [ord::dbu_to_microns [$master getHeight]] }]
}
set core [$block getCoreArea]
set core_area [expr { [ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]] }]

puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $area]
puts [format "core_area_um2 = %.1f" $core_area]
puts [format "utilisation_pct = %.1f" [expr { 100.0 * $area / $core_area }]]

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > $::env(REPORTS_DIR)/figures_setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > $::env(REPORTS_DIR)/figures_hold_$corner.rpt
}
check_setup -verbose > $::env(REPORTS_DIR)/figures_check_setup.rpt
