# fill ahead of detailed routing, so that the router checks the fillers too
filler_placement $::env(FILL_CELLS)
check_placement
