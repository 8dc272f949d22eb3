# FILLERS BEFORE DETAILED ROUTING
# The router then works around the fillers, and the routed block stays clean with them in. The
# stock fill step after routing finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
