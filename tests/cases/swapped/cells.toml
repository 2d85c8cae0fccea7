# ---------------------------------------------------------------------------
# cells.toml
# Two-input NAND whose netlist computes another function
# ---------------------------------------------------------------------------

[[cell]]
name     = "sky130_fd_sc_hd__nand2_1"
short    = "nand2_1"
namesake = "sky130_fd_sc_hd__nand2_1"
pins     = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]

[cell.functions]
Y = "!(A&B)"
