# ============================================================================
# fill.tcl  -  filler cells ahead of detailed routing
# ============================================================================

# Fillers are placed before the detailed router runs, so that its own DRC
# sees them. The later fill step then finds no gaps.
filler_placement $::env(FILL_CELLS)
check_placement
