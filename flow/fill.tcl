filler_placement $::env(ELERIN_FILL_CELLS)
check_placement -verbose
