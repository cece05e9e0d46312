# Fillers go in ahead of the detailed router, which then routes around their rails.
filler_placement $::env(FILL_CELLS)
check_placement
