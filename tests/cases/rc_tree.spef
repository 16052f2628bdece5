*SPEF "ieee 1481-1999"
*DESIGN "rc_tree"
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

// n1 branches at n1:1 and n1:2 into three sinks
*D_NET n1 0.0144

*CONN
*I u0:X O *C 10.0 20.0 *D sg13g2_buf_4
*I u1:A I *C 40.0 20.0 *D sg13g2_inv_1
*I u2:A I *C 35.0 30.0 *D sg13g2_inv_2
*I u3:B I *C 10.0 45.0 *D sg13g2_nand2_1

*CAP
1 n1:1 0.002
2 n1:2 0.003
3 n1:3 0.0015
4 n1:4 0.0025
5 n1:5 0.004
6 n1:2 n9:4 0.0008
7 n9:7 n1:5 0.0006

*RES
1 u0:X n1:1 10
2 n1:1 n1:2 100
3 n1:2 n1:3 50
4 n1:3 u1:A 5
5 n1:2 n1:4 80
6 n1:4 u2:A 5
7 n1:1 n1:5 120
8 n1:5 u3:B 5

*END

*D_NET n9 0.0052

*CONN
*I u4:Y O *C 5.0 25.0 *D sg13g2_inv_4
*I u5:A I *C 60.0 25.0 *D sg13g2_buf_1

*CAP
1 n9:4 0.0018
2 n9:7 0.002
3 n1:2 n9:4 0.0008
4 n9:7 n1:5 0.0006

*RES
1 u4:Y n9:4 40
2 n9:4 n9:7 150
3 n9:7 u5:A 6

*END
