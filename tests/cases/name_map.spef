*SPEF "ieee 1481-1999"
*DESIGN "name_map"
*DATE "case file"
*VENDOR "werom"
*PROGRAM "hand written"
*VERSION "1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP

*1 data_in[3]
*2 _017_
*3 _018_
*4 u_core/_231_
*5 u_core/_232_
*6 u_core/_240_

*PORTS

*1 I

*D_NET *1 0.0061

*CONN
*P *1 I *C 0.0 8.5
*I *4:A I *C 22.4 8.5 *D sg13g2_inv_2

*CAP
1 *1:1 0.0021
2 *1:2 0.0031
3 *1:2 *2:5 0.0009

*RES
1 *1 *1:1 12
2 *1:1 *1:2 85
3 *1:2 *4:A 4

*END

*D_NET *2 0.0046

*CONN
*I *5:Y O *C 30.1 9.0 *D sg13g2_inv_4
*I *6:D I *C 61.7 9.0 *D sg13g2_dfrbp_1

*CAP
1 *2:5 0.0037
2 *1:2 *2:5 0.0009

*RES
1 *5:Y *2:5 30
2 *2:5 *6:D 90

*END
