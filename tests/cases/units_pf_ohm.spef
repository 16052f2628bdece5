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
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// the same net as the FF, KOHM and PH case
*D_NET w1 0.023

*CONN
*I u10:Y O *C 2.0 4.0 *D sg13g2_inv_4
*I u11:A I *C 90.0 4.0 *L 0.0017 *D sg13g2_buf_2
*I u12:A I *C 60.0 30.0 *L 0.0023 *D sg13g2_inv_1

*CAP
1 w1:1 0.00425
2 w1:2 0.0061
3 w1:3 0.0052
4 w1:4 0.0039
5 w1:2 w7:3 0.0012
6 u11:A 0.00031
7 w1:3 w1:4 0.00204

*RES
1 u10:Y w1:1 18.5
2 w1:2 w1:3 212
3 w1:3 u11:A 7.25
4 w1:2 w1:4 96
5 w1:4 u12:A 7.25

*INDUC
1 w1:1 w1:2 2.5e-10

*END
