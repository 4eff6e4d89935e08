# ROUTED LAYOUT AT BOTH CORNERS
# The committed SDC is read in place of the flow's rewritten copy.
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(GANSA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# FIGURES
proc worst_slack {corner delay} {
  set paths [find_timing_paths -scenes [get_scenes $corner] -path_delay $delay \
    -sort_by_slack -group_path_count 1]
  if {![llength $paths]} { error "no $delay path at the $corner corner" }
  return [get_property [lindex $paths 0] slack]
}

set figures [open $::env(REPORTS_DIR)/gansa_figures.txt w]
foreach corner $::env(CORNERS) {
  puts $figures "setup_slack_${corner}_ns = [worst_slack $corner max]"
  puts $figures "hold_slack_${corner}_ns = [worst_slack $corner min]"
}
puts $figures "antenna_violations = [check_antennas]"

# Fillers and taps are CORE_SPACER and CORE_WELLTAP.
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if {[[$instance getMaster] getType] eq "CORE"} { incr cells }
}
puts $figures "cell_count = $cells"
close $figures
