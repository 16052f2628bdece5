*SPEF "ieee 1481-1999"
*DESIGN "units"
*DATE "case file"
*VENDOR "werom"
*PROGRAM "hand written"
*VERSION "1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 PH

// the same net as the PF, OHM and HENRY case
*D_NET w1 23.0

*CONN
*I u10:Y O *C 2.0 4.0 *D sg13g2_inv_4
*I u11:A I *C 90.0 4.0 *L 1.7 *D sg13g2_buf_2
*I u12:A I *C 60.0 30.0 *L 2.3 *D sg13g2_inv_1

*CAP
1 w1:1 4.25
2 w1:2 6.1
3 w1:3 5.2
4 w1:4 3.9
5 w1:2 w7:3 1.2
6 u11:A 0.31
7 w1:3 w1:4 2.04

*RES
1 u10:Y w1:1 0.0185
2 w1:2 w1:3 0.212
3 w1:3 u11:A 0.00725
4 w1:2 w1:4 0.096
5 w1:4 u12:A 0.00725

*INDUC
1 w1:1 w1:2 250

*END
