*SPEF "IEEE 1481-1998"
*DESIGN "steps"
*DATE "not recorded"
*VENDOR "werom"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET wire 187.784
*CONN
*I drv:Y O *D sg13g2_inv_4
*I load:A I *D sg13g2_inv_4
*CAP
1 load:A 187.784
*RES
1 drv:Y load:A 2.5
*END
