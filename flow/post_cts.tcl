# rolux_logic: timing repair after the clock tree (POST_CTS_TCL)
# The SDC again with the tree built, so port delays count from the registers' mean clock arrival.
set ::clock_tree_built 1
source $::env(ROLUX_SDC)
repair_timing_helper
detailed_placement
