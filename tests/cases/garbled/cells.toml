# ---------------------------------------------------------------------------
# cells.toml
# Inverter whose netlist holds a garbled expression
# ---------------------------------------------------------------------------

[[cell]]
name     = "sky130_fd_sc_hd__inv_1"
short    = "inv_1"
namesake = "sky130_fd_sc_hd__inv_1"
pins     = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

[cell.functions]
Y = "!A"
