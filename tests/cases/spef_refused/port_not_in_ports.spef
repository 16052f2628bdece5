// The *P pin in_b of net in_b is not declared in *PORTS.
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

*PORTS
in_a I

*D_NET in_b 1.0

*CONN
*P in_b I
*I u1:A I *D sg13g2_inv_1

*CAP
1 in_b:1 1.0

*RES
1 in_b in_b:1 0.1
2 in_b:1 u1:A 0.1

*END
