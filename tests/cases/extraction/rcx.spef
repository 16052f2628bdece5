*SPEF "ieee 1481-1999"
*DESIGN "tinybench"
*DATE "hand written in the style of OpenRCX"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "26Q2"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n1
*2 n2
*3 u_buf
*4 u_inv
*5 u_nand
*6 u_tie

*PORTS
in0 I

*D_NET *1 0.003
*CONN
*I *3:A I *D sg13g2_buf_8
*I *4:Y O *D sg13g2_inv_4
*I *5:A I *D sg13g2_nand2_1
*CAP
1 *3:A 0.0003
2 *4:Y 0.0008
3 *5:A 0.0004
4 *1:2 0.0013
5 *1:2 *4:A 0.0002
*RES
1 *4:Y *1:2 78.1
2 *1:2 *3:A 14.2
3 *1:2 *5:A 90.4
*END

*D_NET *2 0.00055
*CONN
*I *5:B I *D sg13g2_nand2_1
*I *6:L_LO O *D sg13g2_tielo
*CAP
1 *5:B 0.00025
2 *6:L_LO 0.0003
*RES
1 *6:L_LO *5:B 72.3
*END

*D_NET in0 0.0016
*CONN
*P in0 I
*I *4:A I *D sg13g2_inv_4
*CAP
1 in0 0.0007
2 *4:A 0.0007
3 *4:A *1:2 0.0002
*RES
1 in0 *4:A 52.7
*END
