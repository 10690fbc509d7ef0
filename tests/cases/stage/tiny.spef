*SPEF "IEEE 1481-1998"
*DESIGN "glue"
*DATE ""
*VENDOR "weft-drive"
*PROGRAM "stage test case"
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
logic_out O

*D_NET logic_short 9
*CONN
*I logic_nand:Y O
*I logic_nor:A I
*CAP
1 logic_nand:Y 1
2 logic_nor:A 8
*RES
1 logic_nand:Y logic_nor:A 500
*END

*D_NET logic_out 2
*CONN
*P logic_out O
*I logic_nor:Y O
*CAP
1 logic_nor:Y 0.5
2 logic_out 1.5
*RES
1 logic_nor:Y logic_out 50
*END
