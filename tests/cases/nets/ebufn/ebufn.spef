*SPEF "IEEE 1481-1998"
*DESIGN "ebufn_load"
*DATE ""
*VENDOR "weft-drive"
*PROGRAM "tests/cases/nets/ebufn"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// The net joins u1:Z to the port out through 1 milliohm, because prima
// times a driver on its CCS tables only when its net is in the SPEF. The
// 20 fF load is the port's set_load, and OpenSTA adds the pin capacitance
// of Z, as the tables of a three-state output expect.
*D_NET out 0
*CONN
*I u1:Z O *D weft_ebufn_1
*P out O
*RES
1 u1:Z out 0.001
*END
