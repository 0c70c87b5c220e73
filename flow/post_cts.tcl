# Timing repair once the clock tree is built
# SDC_FILE is unset in this step, so the constraints come in under a name of our own.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
