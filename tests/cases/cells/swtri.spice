* Test cell swtri: a three-state buffer of switches, enable active low
*
* Z is pulled up through two switches in series, one on while TE_B is low
* next to Z and one on while A is high next to VPWR, and pulled down through
* one on while TE_B is low next to Z and one on while A is low next to VGND.
* Each switch is 500 ohm, so each path is 1 kohm. A switch on while its
* input is high turns on above 1.2 V and off below 1.0 V of the input, and
* one on while its input is low turns on below 0.6 V and off above 0.8 V.
* The thresholds never overlap, so no current crosses from VPWR to VGND.
* The switches hold no charge, so the output's own capacitance is the 1 fF
* of c_int.
*
* Each switch sees its input through a gain of 100. ngspice applies a
* switch's new state over the whole time step in which its control crosses
* the threshold, and that step may start 0.2 V short of it, so a switch
* driven by the input ramp itself acts up to several picoseconds early. The
* gain shrinks that error a hundredfold.
.subckt swtri A TE_B Z VPWR VGND VPB VNB
c_a A VGND 2f
c_te_b TE_B VGND 1.5f
e_a_high a_high VGND A VGND 100
e_a_low a_low VGND VPWR A 100
e_te_b_low te_b_low VGND VPWR TE_B 100
s_up_data up VPWR a_high VGND sw_gained
s_up_enable Z up te_b_low VGND sw_gained
s_down_enable Z down te_b_low VGND sw_gained
s_down_data down VGND a_low VGND sw_gained
c_int Z VGND 1f
.model sw_gained sw vt=110 vh=10 ron=500 roff=1e12
.ends swtri
