// escaped.v: every net with its driver and all loads
*SPEF "ieee 1481-1999"
*DESIGN "escaped"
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

*PORTS
in I
out\[1\] O
q[0] O
q[1] O

*D_NET in 0.0030
*CONN
*P in I
*I u\[0\]:A I *D sg13g2_buf_8
*I a\/b:A I *D sg13g2_inv_4
*I x\.y:A I *D sg13g2_inv_4
*CAP
1 in:1 0.0030
*RES
1 in in:1 10.0
2 in:1 u\[0\]:A 5.0
3 in:1 a\/b:A 6.0
4 in:1 x\.y:A 7.0
*END

*D_NET out\[1\] 0.0012
*CONN
*I u\[0\]:X O *D sg13g2_buf_8
*P out\[1\] O
*CAP
1 out\[1\]:1 0.0012
*RES
1 u\[0\]:X out\[1\]:1 8.0
2 out\[1\]:1 out\[1\] 4.0
*END

*D_NET q[0] 0.0011
*CONN
*I a\/b:Y O *D sg13g2_inv_4
*P q[0] O
*CAP
1 q[0]:1 0.0011
*RES
1 a\/b:Y q[0]:1 9.0
2 q[0]:1 q[0] 3.0
*END

*D_NET q[1] 0.0014
*CONN
*I x\.y:Y O *D sg13g2_inv_4
*P q[1] O
*CAP
1 q[1]:1 0.0014
*RES
1 x\.y:Y q[1]:1 11.0
2 q[1]:1 q[1] 2.0
*END
