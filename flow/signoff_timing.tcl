# Timing and power of the routed controller

# Check the settings from run.sh
foreach name {RESULTS_DIR SDC_FILE TIMING_CORNER TIMING_LIBS} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "$name is not set"
  }
}
set corner $::env(TIMING_CORNER)
set results $::env(RESULTS_DIR)

# Load the final design at one corner
read_db $results/6_final.odb
foreach library $::env(TIMING_LIBS) {
  read_liberty $library
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Annotate the extracted parasitics
# The SDC is read first, because a load set after read_spef is timed wrongly.
if { ![file exists $results/6_final.spef] } {
  error "no $results/6_final.spef from the flow"
}
read_spef $results/6_final.spef

# Apply the derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst slacks
set setup_slack [worst_slack -max]
set hold_slack [worst_slack -min]
foreach slack [list $setup_slack $hold_slack] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no constrained path at the $corner corner"
  }
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts [format "setup_slack_ns = %.3f" $setup_slack]
puts [format "hold_slack_ns = %.3f" $hold_slack]

# Report power with the default activity
set power [lindex [sta::design_power [sta::cmd_scene]] 3]
if { ![string is double -strict $power] || $power <= 0 } {
  error "no power figure at the $corner corner"
}
report_power
puts [format "power_uw = %.3f" [expr { $power * 1e6 }]]

# Count cells and their area, fillers aside
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master getType] == "CORE_SPACER" } {
    continue
  }
  incr cells
  set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] \
    * [ord::dbu_to_microns [$master getHeight]] }]
}
puts [format "cells = %d" $cells]
puts [format "cell_area_um2 = %.1f" $area]
