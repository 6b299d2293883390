# Port delays count from the built tree's mean arrival, so the SDC is read again
# before the timing repair that the stock CTS step skips.
set ::clock_tree_built 1
source $::env(LP60_SDC_FILE)

# The SDC sets the port loads again, and a load that follows the parasitics is timed
# wrongly until they are estimated anew.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
