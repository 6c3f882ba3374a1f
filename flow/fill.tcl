# ============================================================================
# fill.tcl                  Filler cells ahead of detailed routing
# ============================================================================

# Fillers are placed before detailed routing so that the router checks its
# wires against them. The stock flow places them afterwards, unchecked.
filler_placement $::env(FILL_CELLS)
check_placement
