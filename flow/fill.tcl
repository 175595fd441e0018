# FILL BEFORE ROUTING
filler_placement $::env(FILL_CELLS)
check_placement
