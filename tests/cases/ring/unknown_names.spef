// Hand-written ring SPEF with a net and a cell that ro11.v lacks, no
// *R_UNIT line, and nets n1 to n10 left out
*SPEF "ieee 1481-1999"
*DESIGN "ro11"
*DATE "hand-written test case"
*VENDOR "none"
*PROGRAM "none"
*VERSION "0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF

*NAME_MAP
*1 en
*2 n0
*3 n99
*4 u_nand
*5 u_inv1
*6 u_inv11

*PORTS
en I

*D_NET *1 0.0002
*CONN
*P en I
*I *4:B I *D sky130_fd_sc_hd__nand3_1
*I *4:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 en 0.0001
2 *4:B 0.00005
3 *4:C 0.00005
*RES
1 en *4:B 10
2 en *4:C 10
*END

*D_NET *2 0.0001
*CONN
*I *4:Y O *D sky130_fd_sc_hd__nand3_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *4:Y 0.00005
2 *6:A 0.00005
*RES
1 *4:Y *6:A 10
*END

*D_NET *3 0.0001
*CONN
*I *5:Y O *D sky130_fd_sc_hd__inv_1
*CAP
1 *5:Y 0.0001
*END
