// ---------------------------------------------------------------------------
// chain.spef
// Wires of chain.v for the tests of yoke sdf
// ---------------------------------------------------------------------------
// en reaches A, B and C of u1 through 500, 200 and 2000 ohm, n1 is 2 fF, 499 ohm and
// 4 fF, and y is 1 fF, 100 ohm and 2 fF.

*SPEF "ieee 1481-1999"
*DESIGN "chain"
*DATE "none"
*VENDOR "none"
*PROGRAM "none"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
en I
y O

*D_NET en 10
*CONN
*P en I
*I u1:A I *D sky130_fd_sc_hd__nand3_1
*I u1:B I *D sky130_fd_sc_hd__nand3_1
*I u1:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 en 1
2 u1:A 3
3 u1:B 5
4 u1:C 1
*RES
1 en u1:A 500
2 en u1:B 200
3 en u1:C 2000
*END

*D_NET n1 6
*CONN
*I u1:Y O *D sky130_fd_sc_hd__nand3_1
*I u2:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 u1:Y 2
2 u2:A 4
*RES
1 u1:Y u2:A 499
*END

*D_NET y 3
*CONN
*I u2:Y O *D sky130_fd_sc_hd__inv_1
*P y O
*CAP
1 u2:Y 1
2 y 2
*RES
1 u2:Y y 100
*END
