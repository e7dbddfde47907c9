# Timing repair once the clock tree is built (POST_CTS_TCL)

# The flow has unset SDC_FILE by this step, so the path comes in a variable of our own
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# The SDC sets the port loads again, and they are timed wrongly until the
# parasitics are estimated afresh.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
