*SPEF "ieee 1481-1999"
*DESIGN "ro3"
*DATE "none"
*VENDOR "yoke tests"
*PROGRAM "written by hand"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// values in FF and KOHM, so that a unit taken as PF or OHM is off by 1000

*NAME_MAP
*1 en
*2 n0
*3 n1
*4 n2
*5 u_nand
*6 u_inv1
*7 u_inv2

*PORTS
en I

*D_NET *1 0.5
*CONN
*P en I
*I *5:B I *D sky130_fd_sc_hd__nand3_1
*I *5:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 en 0.2
2 *1:1 0.3
*RES
1 en *1:1 0.004
2 *1:1 *5:B 0.012
3 *1:1 *5:C 0.013
*END

*D_NET *2 0.8
*CONN
*I *5:Y O *D sky130_fd_sc_hd__nand3_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *5:Y 0.1
2 *2:1 0.25
3 *6:A 0.05
4 *2:1 *4:1 0.4
*RES
1 *5:Y *2:1 0.0102
2 *2:1 *6:A 0.0093
*END

// the zero resistor joins n1:1 and n1:2 into one node
*D_NET *3 0.35
*CONN
*I *6:Y O *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *6:Y 0.15
2 *3:1 0.2
*RES
1 *6:Y *3:1 0.011
2 *3:1 *3:2 0
3 *3:2 *7:A 0.008
*END

*D_NET *4 0.75
*CONN
*I *7:Y O *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 *7:Y 0.12
2 *4:1 0.23
3 *4:1 *2:1 0.4
*RES
1 *7:Y *4:1 0.0105
2 *4:1 *5:A 0.0094
*END
