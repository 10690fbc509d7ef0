// weft_ebufn_1 functional model with the delays of GtKttTtVt
// Written by bin/weft verilog from build/liberty/GtKttTtVt/weft__GtKttTtVt.lib
// (make verilog writes it again after a change of the cell or its tables)

`timescale 1ns / 1ps
`celldefine
module weft_ebufn_1 (Z, A, TE_B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Z;
    input A;
    input TE_B;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif

    bufif0 gate_z (Z, A, TE_B);

    // cell_rise and cell_fall at 0.06 ns input slew and 0.006 pF load
    specify
        (A => Z) = (0.206, 0.180);
        (TE_B => Z) = (0.128, 0.137, 0.142, 0.128, 0.060, 0.137);
    endspecify
endmodule
`endcelldefine
