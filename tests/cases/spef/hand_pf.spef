*SPEF "ieee 1481-1999"
*DESIGN "hand"
*DATE "none"
*VENDOR "none"
*PROGRAM "none"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// net a: u1:Y drives u2:A and u3:A through a:1, a:2 and a:3
// net b: port in drives u1:A through b:1, which couples to a:2

*NAME_MAP
*1 a
*2 b
*3 u1
*4 u2
*5 u3

*PORTS
in I *S 0.02 0.025

*D_NET *1 0.0088
*CONN
*I *3:Y O *C 10.0 5.0 *D sky130_fd_sc_hd__inv_1
*I *4:A I *C 30.0 5.0 *L 0.0017 *D sky130_fd_sc_hd__inv_1
*I *5:A I *C 20.0 15.0 *D sky130_fd_sc_hd__inv_1
*N *1:1 *C 15.0 5.0
*CAP
1 *3:Y 0.001
2 *1:1 0.002
3 *1:2 0.003
4 *1:3 0.0015
5 *4:A 0
6 *5:A 0.0005
7 *1:2 *2:1 0.0008
*RES
1 *3:Y *1:1 1
2 *1:1 *1:2 2
3 *1:2 *4:A 0.5
4 *1:1 *1:3 4
5 *1:3 *5:A 0.25
*END

*D_NET *2 0.0027
*CONN
*P in I *S 0.02 0.025
*I *3:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 in 0.0004
2 b:1 0.0012
3 *3:A 0.0003
4 b:1 a:2 0.0008
*RES
1 in b:1 0.3
2 b:1 *3:A 0.15
*END
