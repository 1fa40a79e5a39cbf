# ============================================================================
# pre_route.tcl   filler cells ahead of detailed routing
# ============================================================================

# Fill the rows before detailed routing, so that the router's own checks
# cover the fillers too. The stock fill step afterwards finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
