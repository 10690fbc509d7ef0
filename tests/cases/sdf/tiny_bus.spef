*SPEF "IEEE 1481-1998"
*DESIGN "tiny_bus"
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
data I
enable I
out O

*D_NET enable_b 3.4
*CONN
*I u0:Y O
*I u1:TE_B I
*CAP
1 u0:Y 0.8
2 enable_b:1 2.0
3 u1:TE_B 0.6
*RES
1 u0:Y enable_b:1 180
2 enable_b:1 u1:TE_B 220
*END

*D_NET z 6.0
*CONN
*I u1:Z O
*I u2:A I
*CAP
1 u1:Z 1.0
2 z:1 4.5
3 u2:A 0.5
*RES
1 u1:Z z:1 250
2 z:1 u2:A 350
*END

*D_NET out 2.0
*CONN
*I u2:Y O
*P out O
*CAP
1 u2:Y 0.8
2 out 1.2
*RES
1 u2:Y out 60
*END
