# fillers go in ahead of the detailed route, so that its checks cover them
filler_placement $::env(FILL_CELLS)
check_placement
