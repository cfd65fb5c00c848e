# ---------------------------------------------------------------------------
# post_cts.tcl   timing repair against the built clock tree
# ---------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)

# set_load in the SDC is timed wrongly until parasitics are estimated again
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
