// ---------------------------------------------------------------------------
// pair.spef
// Hand-written parasitics of the two inverters
// ---------------------------------------------------------------------------

*SPEF "IEEE 1481-1998"
*DESIGN "pair"
*DATE "not recorded"
*VENDOR "Yoke"
*PROGRAM "hand-written"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 a
*2 y
*3 n1
*4 u1
*5 u2

*PORTS
*1 I
*2 O

*D_NET *1 0.40
*CONN
*P *1 I
*I *4:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *1   0.15
2 *4:A 0.25
*RES
1 *1 *4:A 12.5
*END

*D_NET *3 0.60
*CONN
*I *4:Y O *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *4:Y 0.20
2 *3:1 0.15
3 *5:A 0.25
*RES
1 *4:Y *3:1 20.0
2 *3:1 *5:A 30.0
*END

*D_NET *2 0.35
*CONN
*I *5:Y O *D sky130_fd_sc_hd__inv_1
*P *2 O
*CAP
1 *5:Y 0.20
2 *2   0.15
*RES
1 *5:Y *2 15.0
*END
