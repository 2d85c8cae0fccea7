# ---------------------------------------------------------------------------
# cells.toml
# Cell list with a broken table line
# ---------------------------------------------------------------------------

[[cell]]
name     = "sky130_fd_sc_hd__inv_1"
short    = "inv_1"
namesake = "sky130_fd_sc_hd__inv_1"
pins     = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

[cell.functions
Y = "!A"
