* ---------------------------------------------------------------------------
* sky130_fd_sc_hd__nand2_1.spice
* NAND2 netlist with two gate connections exchanged
* ---------------------------------------------------------------------------
* The gates of pull-up X1 and pull-down X3 are exchanged, so the pull-up
* network follows A alone and the pull-down network B alone. With A=0 and
* B=1 both networks conduct, and with A=1 and B=0 neither does.

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# B Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
