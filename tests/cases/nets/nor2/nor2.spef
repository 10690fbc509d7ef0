*SPEF "IEEE 1481-1998"
*DESIGN "nor2_ladder"
*DATE ""
*VENDOR "weft-drive"
*PROGRAM "tests/cases/nets/nor2"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// Wire only: the pin capacitance of u1:Y and u2:A comes from the Liberty
*D_NET wire 45
*CONN
*I u1:Y O *D weft_nor2_1
*I u2:A I *D weft_inv_4
*CAP
1 wire:1 15
2 wire:2 15
3 u2:A 15
*RES
1 u1:Y wire:1 200
2 wire:1 wire:2 200
3 wire:2 u2:A 200
*END

// The output net joins u2:Y to the port out through 1 milliohm, because
// prima times a driver on its CCS tables only when its net is in the SPEF.
// Its load is the port's set_load.
*D_NET out 0
*CONN
*I u2:Y O *D weft_inv_4
*P out O
*RES
1 u2:Y out 0.001
*END
