# ORFS has unset SDC_FILE by this step, so the SDC comes under a name of its own.
set ::clock_tree_built 1
source $::env(DECODER_SDC)
repair_timing_helper
detailed_placement
