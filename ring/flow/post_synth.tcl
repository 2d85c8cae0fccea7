# ---------------------------------------------------------------------------
# post_synth.tcl
# Keeps the ring whole through the flow
# ---------------------------------------------------------------------------

# The floorplan removes logic that drives no output, which is all of the
# ring, so every net and cell is marked dont_touch here. The order matters.
# A dont_touch supply net breaks the power grid, so the signal nets are
# marked before the supplies exist, and global_connect skips a dont_touch
# cell, so the cells are marked after the supplies are connected.

# Signal nets
set_dont_touch [get_nets *]

# Supplies
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# Cells
set_dont_touch [get_cells *]
