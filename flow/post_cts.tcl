# timing repair on the built tree
# The flow's own repair after the tree runs without the SDC's propagated clocks, so the SDC is
# read again here, under a name of our own because the flow unsets SDC_FILE by this step.
set ::clock_tree_built 1
source $::env(SCRIB_SDC)
repair_timing_helper
detailed_placement
