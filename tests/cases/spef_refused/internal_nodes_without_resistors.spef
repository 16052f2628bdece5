// Net w has internal nodes w:1 and w:2 but no *RES section, so nothing ties them to its pins.
*SPEF "ieee 1481-1999"
*DESIGN "spef_refused"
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
*L_UNIT 1 NH

*D_NET w 1.5

*CONN
*I u1:Y O *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1

*CAP
1 u1:Y 0.2
2 w:1 0.5
3 w:2 0.5
4 u2:A 0.3

*END
