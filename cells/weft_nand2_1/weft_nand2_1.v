// weft_nand2_1 functional model with the delays of GtKttTtVt
// Written by bin/weft verilog from build/liberty/GtKttTtVt/weft__GtKttTtVt.lib
// (make verilog writes it again after a change of the cell or its tables)

`timescale 1ns / 1ps
`celldefine
module weft_nand2_1 (Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
    input B;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif

    nand gate_y (Y, A, B);

    // cell_rise and cell_fall at 0.06 ns input slew and 0.006 pF load
    specify
        if (B) (A => Y) = (0.119, 0.074);
        if (A) (B => Y) = (0.107, 0.071);
    endspecify
endmodule
`endcelldefine
