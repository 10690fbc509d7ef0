* Ladder net wire: three segments of 200 ohm and 15 fF
*
* Node names are the SPEF names with the colon replaced by an underscore,
* and the ports are the driver pin u1:Y and the load pin u2:A.
.subckt ladder_wire u1_Y u2_A
r_1 u1_Y wire_1 200
c_1 wire_1 0 15f
r_2 wire_1 wire_2 200
c_2 wire_2 0 15f
r_3 wire_2 u2_A 200
c_3 u2_A 0 15f
.ends ladder_wire
