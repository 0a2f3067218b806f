# constraints again, with the tree built
set ::clock_tree_built 1
source $::env(BAND_SELECT_SDC)

repair_timing_helper

detailed_placement
