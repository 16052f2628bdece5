*SPEF "ieee 1481-1999"
*DESIGN "induc"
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
*L_UNIT 1 NH

*PORTS
in1 I *C 0.0 12.0

// input port drives a wide line with series inductance
*D_NET in1 0.017

*CONN
*P in1 I *C 0.0 12.0
*I u9:A I *C 300.0 12.0 *D sg13g2_buf_8

*CAP
1 in1:1 0.005
2 in1:2 0.008
3 in1:3 0.004

*RES
1 in1 in1:1 20
2 in1:2 in1:3 30

*INDUC
1 in1:1 in1:2 0.5
2 in1:3 u9:A 0.3

*END
