// sta_top.v: every net with its driver and all loads, must pass
*SPEF "ieee 1481-1999"
*DESIGN "sta_top"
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
out_a O
out_b O

*D_NET in 0.0021
*CONN
*P in I
*I buffer_in:A I *D sg13g2_buf_8
*CAP
1 in:1 0.0021
*RES
1 in in:1 12.0
2 in:1 buffer_in:A 8.0
*END

*D_NET n1 0.0052
*CONN
*I buffer_in:X O *D sg13g2_buf_8
*I inverter_a:A I *D sg13g2_inv_4
*I buffer_out:A I *D sg13g2_buf_8
*CAP
1 n1:1 0.0030
2 n1:2 0.0022
*RES
1 buffer_in:X n1:1 15.0
2 n1:1 inverter_a:A 20.0
3 n1:1 n1:2 35.0
4 n1:2 buffer_out:A 10.0
*END

*D_NET n2 0.0013
*CONN
*I inverter_a:Y O *D sg13g2_inv_4
*I inverter_b:A I *D sg13g2_inv_4
*CAP
1 n2:1 0.0013
*RES
1 inverter_a:Y n2:1 9.0
2 n2:1 inverter_b:A 9.0
*END

*D_NET out_a 0.0018
*CONN
*I inverter_b:Y O *D sg13g2_inv_4
*P out_a O
*CAP
1 out_a:1 0.0018
*RES
1 inverter_b:Y out_a:1 14.0
2 out_a:1 out_a 6.0
*END

*D_NET out_b 0.0024
*CONN
*I buffer_out:X O *D sg13g2_buf_8
*P out_b O
*CAP
1 out_b:1 0.0024
*RES
1 buffer_out:X out_b:1 18.0
2 out_b:1 out_b 7.0
*END
