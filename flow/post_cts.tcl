# Timing repair after the clock tree

# Source the constraints again with the tree built, then repair at both corners
set ::clock_tree_built 1
source $::env(THALM_SDC)
repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
