// Resistor 3 of net a ends on b:1, a node of net b.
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

*D_NET b 1.0

*CONN
*I u3:Y O *D sg13g2_inv_1
*I u4:A I *D sg13g2_inv_1

*CAP
1 b:1 1.0

*RES
1 u3:Y b:1 0.1
2 b:1 u4:A 0.1

*END

*D_NET a 1.0

*CONN
*I u1:Y O *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1

*CAP
1 a:1 1.0

*RES
1 u1:Y a:1 0.1
2 a:1 u2:A 0.1
3 a:1 b:1 0.1

*END
