# ==========================================================================
# post_cts.tcl
# Timing repair against the built clock tree
# ==========================================================================

# The SDC is read again once the tree is built, so that the clock is
# propagated before repair.
set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose

# CTS names its buffers after the clock port in_vec[0]. The SPEF reader
# cannot find these names with brackets and leaves the clock pins
# unannotated, so the brackets become underscores.
foreach inst [[ord::get_db_block] getInsts] {
    set name [$inst getName]
    if {[regexp {^clk\w*\[\d+\]$} $name]} {
        $inst rename [string map {[ _ ] _} $name]
    }
}
