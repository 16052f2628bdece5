*SPEF "ieee 1481-1999"
*DESIGN "lumped"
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

// no wire: every pin on one node
*D_NET n2 1.2

*CONN
*I u6:X O *D sg13g2_buf_1
*I u7:A I *D sg13g2_inv_1
*I u8:B I *D sg13g2_nor2_1

*CAP
1 u6:X 0.4
2 u7:A 0.3
3 u8:B 0.5

*END
