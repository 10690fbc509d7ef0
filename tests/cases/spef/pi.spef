*SPEF "IEEE 1481-1998"
*DESIGN "tiny"
*DATE ""
*VENDOR "weft-drive"
*PROGRAM "weft::spef"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP INPUT_OUTPUT"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*R_NET n1 22
*DRIVER u1:Y
*CELL tiny_inv
*C2_R1_C1 12 600 10
*LOADS
*RC u2:A 0.006
*END

