# ============================================================================
# post_cts.tcl              Timing repair against the built clock tree
# ============================================================================

# The output budgets count from the registers' mean clock arrival, which
# exists only once the tree is built, so the SDC is read again first.
set ::clock_tree_built 1
source $::env(CTRL_SDC)

repair_timing_helper
detailed_placement
