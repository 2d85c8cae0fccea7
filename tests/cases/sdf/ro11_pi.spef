// ---------------------------------------------------------------------------
// ro11_pi.spef
// Pi wires of ring/ro11.v for the tests of yoke sdf
// ---------------------------------------------------------------------------
// Each net is Cn at its driver, one resistor and Cf at its sink. en reaches B through
// 500 ohm and 3 fF and C through 200 ohm and 5 fF. n7 holds the largest resistance, 499 ohm.

*SPEF "ieee 1481-1999"
*DESIGN "ro11"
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

*D_NET en 9
*CONN
*P en I
*I u_nand:B I *D sky130_fd_sc_hd__nand3_1
*I u_nand:C I *D sky130_fd_sc_hd__nand3_1
*CAP
1 en 1
2 u_nand:B 3
3 u_nand:C 5
*RES
1 en u_nand:B 500
2 en u_nand:C 200
*END

*D_NET n0 4
*CONN
*I u_nand:Y O *D sky130_fd_sc_hd__nand3_1
*I u_inv1:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 u_nand:Y 1.5
2 u_inv1:A 2.5
*RES
1 u_nand:Y u_inv1:A 120
*END

*D_NET n1 5
*CONN
*I u_inv1:Y O *D sky130_fd_sc_hd__inv_1
*I u_inv2:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 u_inv1:Y 2
2 u_inv2:A 3
*RES
1 u_inv1:Y u_inv2:A 250
*END

*D_NET n2 2.5
*CONN
*I u_inv2:Y O *D sky130_fd_sc_hd__inv_1
*I u_inv3:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 u_inv2:Y 1
2 u_inv3:A 1.5
*RES
1 u_inv2:Y u_inv3:A 80
*END

*D_NET n3 6
*CONN
*I u_inv3:Y O *D sky130_fd_sc_hd__inv_1
*I u_inv4:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 u_inv3:Y 2
2 u_inv4:A 4
*RES
1 u_inv3:Y u_inv4:A 300
*END

*D_NET n4 1.5
*CONN
*I u_inv4:Y O *D sky130_fd_sc_hd__inv_1
*I u_inv5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 u_inv4:Y 0.5
2 u_inv5:A 1
*RES
1 u_inv4:Y u_inv5:A 40
*END

*D_NET n5 8
*CONN
*I u_inv5:Y O *D sky130_fd_sc_hd__inv_1
*I u_inv6:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 u_inv5:Y 3
2 u_inv6:A 5
*RES
1 u_inv5:Y u_inv6:A 420
*END

*D_NET n6 3.4
*CONN
*I u_inv6:Y O *D sky130_fd_sc_hd__inv_1
*I u_inv7:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 u_inv6:Y 1.2
2 u_inv7:A 2.2
*RES
1 u_inv6:Y u_inv7:A 150
*END

*D_NET n7 9
*CONN
*I u_inv7:Y O *D sky130_fd_sc_hd__inv_1
*I u_inv8:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 u_inv7:Y 2.5
2 u_inv8:A 6.5
*RES
1 u_inv7:Y u_inv8:A 499
*END

*D_NET n8 2
*CONN
*I u_inv8:Y O *D sky130_fd_sc_hd__inv_1
*I u_inv9:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 u_inv8:Y 0.8
2 u_inv9:A 1.2
*RES
1 u_inv8:Y u_inv9:A 60
*END

*D_NET n9 4
*CONN
*I u_inv9:Y O *D sky130_fd_sc_hd__inv_1
*I u_inv10:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 u_inv9:Y 1.6
2 u_inv10:A 2.4
*RES
1 u_inv9:Y u_inv10:A 200
*END

*D_NET n10 5
*CONN
*I u_inv10:Y O *D sky130_fd_sc_hd__inv_1
*I u_nand:A I *D sky130_fd_sc_hd__nand3_1
*CAP
1 u_inv10:Y 1.4
2 u_nand:A 3.6
*RES
1 u_inv10:Y u_nand:A 180
*END
