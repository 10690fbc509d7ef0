// weft_nor2_1 functional model with the delays of GtKttTtVt
// Written by bin/weft verilog from build/liberty/GtKttTtVt/weft__GtKttTtVt.lib
// (make verilog writes it again after a change of the cell or its tables)

`timescale 1ns / 1ps
`celldefine
module weft_nor2_1 (Y, A, B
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

    nor gate_y (Y, A, B);

    // cell_rise and cell_fall at 0.06 ns input slew and 0.006 pF load
    specify
        if (!B) (A => Y) = (0.172, 0.067);
        if (!A) (B => Y) = (0.156, 0.062);
    endspecify
endmodule
`endcelldefine
