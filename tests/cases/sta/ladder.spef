// Hand-written RC ladder for the OpenSTA tests, 0.6 kohm and 6 fF on n1
*SPEF "IEEE 1481-1998"
*DESIGN "tiny"
*DATE "0"
*VENDOR "weft-drive"
*PROGRAM "hand-written"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
in I
out O

*D_NET n1 0.006
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 0.001
2 n1:1 0.002
3 n1:2 0.002
4 u2:A 0.001
*RES
1 u1:Y n1:1 0.2
2 n1:1 n1:2 0.2
3 n1:2 u2:A 0.2
*END

*D_NET out 0.004
*CONN
*I u2:Y O
*P out O
*CAP
1 u2:Y 0.002
2 out 0.002
*RES
1 u2:Y out 0.1
*END
