* Test cell swinv: an inverter of switches with an internal capacitor on Y
*
* The switches have thresholds that never overlap (n on above 1.2 V and off
* below 1.0 V on A, p on below 0.6 V and off above 0.8 V), so no current
* crosses from VPWR to VGND. The 1 Mohm from VPB to VGND draws a steady
* current that the internal energy must leave out.
.subckt swinv A Y VPWR VGND VPB VNB
c_in A VGND 1f
s_up Y VPWR VPWR A sw_test
s_down Y VGND A VGND sw_test
c_int Y VGND 5f
r_body VPB VGND 1meg
.model sw_test sw vt=1.1 vh=0.1 ron=1k roff=1e12
.ends swinv
