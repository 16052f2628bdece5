// Capacitor 2 couples w:1 to w:9, a node of this net that is on no resistor, not a node of another net.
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

*D_NET w 2.0

*CONN
*I u1:Y O *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1

*CAP
1 w:1 1.0
2 w:1 w:9 1.0

*RES
1 u1:Y w:1 0.1
2 w:1 u2:A 0.1

*END
