// Inverter, drive 1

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

    not inverter (Y, A);

    // Delays of the GtKttTtVt tables at 0.06 ns slew and 6 fF load
    specify
        (A => Y) = (0.102, 0.059);
    endspecify
endmodule
`endcelldefine
