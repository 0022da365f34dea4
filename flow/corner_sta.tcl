# ==========================================================================
# corner_sta.tcl
# Setup and hold slack of the final layout, one corner
# ==========================================================================

foreach lib $::env(CORNER_LIB_FILES) {
    read_liberty $lib
}
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(CAL_SAR_SDC)

# --------------------------------------------------------------------------
# Paths
# --------------------------------------------------------------------------

set paths $::env(CORNER_REPORT).paths
report_checks -path_delay max -format full_clock_expanded -digits 4 > $paths
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
check_setup -verbose >> $paths
report_parasitic_annotation -report_unannotated >> $paths

# --------------------------------------------------------------------------
# Worst slack
# --------------------------------------------------------------------------

set report [open $::env(CORNER_REPORT) w]
puts $report "corner        $::env(CORNER_NAME)"
puts $report "setup_slack   [format %.4f [worst_slack -max]]"
puts $report "hold_slack    [format %.4f [worst_slack -min]]"
close $report
