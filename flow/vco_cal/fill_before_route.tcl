# Fill before detailed routing

# Fill the rows before the router runs, so that it routes around the fill cells
filler_placement $::env(FILL_CELLS)
check_placement
