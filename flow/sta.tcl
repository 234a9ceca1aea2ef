# ==========================================================================
# sta.tcl   routed pt_ctrl timed at one library corner
# ==========================================================================

# STA_LIB, STA_RESULTS and STA_SDC come from run_flow.sh.

read_liberty $::env(STA_LIB)
read_db      $::env(STA_RESULTS)/6_final.odb
read_sdc     $::env(STA_SDC)
read_spef    $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# ---- Derate ---------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Slack ----------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

# ---- Electrical limits ----------------------------------------------------
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_cap_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"

# ---- Antennas -------------------------------------------------------------
puts "antenna_nets = [check_antennas]"

# ---- Size -----------------------------------------------------------------
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set die   [$block getDieArea]
set core  [$block getCoreArea]
puts "die_area_um2 = [format %.1f [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]"
puts "core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"

set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] ne "CORE_SPACER"} {
    incr cells
  }
}
puts "cells = $cells"
