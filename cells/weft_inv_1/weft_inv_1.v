// weft_inv_1 functional model with the delays of GtKttTtVt
// Written by bin/weft verilog from build/liberty/GtKttTtVt/weft__GtKttTtVt.lib
// (make verilog writes it again after a change of the cell or its tables)

`timescale 1ns / 1ps
`celldefine
module weft_inv_1 (Y, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif

    not gate_y (Y, A);

    // cell_rise and cell_fall at 0.06 ns input slew and 0.006 pF load
    specify
        (A => Y) = (0.102, 0.059);
    endspecify
endmodule
`endcelldefine
