# Fill before detailed routing

# Place the fill cells now, so that the router sees them and its violation count covers them.
filler_placement $::env(FILL_CELLS)
check_placement
