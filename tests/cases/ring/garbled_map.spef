// Hand-written ring SPEF whose name map has a line without a name
*SPEF "ieee 1481-1999"
*DESIGN "ro11"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 en
*2

*D_NET *1 0.0001
*CONN
*P en I
*CAP
1 en 0.0001
*END
