*SPEF "IEEE 1481-1998"
*DESIGN "stage"
*DATE ""
*VENDOR "weft-drive"
*PROGRAM "weft::spef"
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
data I
out O

*D_NET en 3
*CONN
*I u1:Y O
*I u2:TE_B I
*CAP
1 u1:Y 1
2 u2:TE_B 2
*RES
1 u1:Y u2:TE_B 100
*END

*D_NET out 2
*CONN
*I u2:Z O
*P out O
*CAP
1 u2:Z 1
2 out 1
*RES
1 u2:Z out 10
*END
