* Output net of the three-state buffer: 1 milliohm from u1:Z to the port out
*
* Node names are the SPEF names with the colon replaced by an underscore.
* The 20 fF load is put on out by the deck.
.subckt ebufn_wire u1_Z out
r_1 u1_Z out 0.001
.ends ebufn_wire
