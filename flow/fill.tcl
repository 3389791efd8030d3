# Fillers go in ahead of the detailed router, so its DRC report covers them too.
filler_placement $::env(FILL_CELLS)
check_placement
