*SPEF "IEEE 1481-1998"
*DESIGN "tiny"
*DATE ""
*VENDOR "weft-drive"
*PROGRAM "hand-written"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
side I
out O

*D_NET n1 4.5
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 1.0
2 n1:1 3.0
3 u2:A 0.5
*RES
1 u1:Y n1:1 200
2 n1:1 u2:A 300
*END

*D_NET n2 7.2
*CONN
*I u2:Y O
*I u3:A I
*CAP
1 u2:Y 1.5
2 n2:1 2.5
3 n2:2 2.5
4 u3:A 0.7
*RES
1 u2:Y n2:1 150
2 n2:1 n2:2 450
3 n2:2 u3:A 150
*END

*D_NET out 3.0
*CONN
*I u3:Y O
*P out O
*CAP
1 u3:Y 1.0
2 out 2.0
*RES
1 u3:Y out 80
*END
