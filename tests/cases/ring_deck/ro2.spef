*SPEF "ieee 1481-1999"
*DESIGN "ro2"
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

*PORTS
en I

*D_NET en 0.2
*CONN
*P en I
*I u_nand:B I
*I u_nand:C I
*CAP
1 en 0.2
*RES
1 en u_nand:B 0.012
2 en u_nand:C 0.013
*END

*D_NET n0 0.3
*CONN
*I u_nand:Y O
*I u_inv1:A I
*CAP
1 u_nand:Y 0.3
*RES
1 u_nand:Y u_inv1:A 0.01
*END

*D_NET n1 0.3
*CONN
*I u_inv1:Y O
*I u_nand:A I
*CAP
1 u_inv1:Y 0.3
*RES
1 u_inv1:Y u_nand:A 0.01
*END
