// Small blocks for the SDF round trip

// Inverter, NAND and a larger inverter in a row
module tiny (in, side, out);
    input in;
    input side;
    output out;

    wire n1;
    wire n2;

    weft_inv_1 u1 (.A(in), .Y(n1));
    weft_nand2_1 u2 (.A(n1), .B(side), .Y(n2));
    weft_inv_4 u3 (.A(n2), .Y(out));
endmodule

// Three-state buffer, enabled through an inverter, on a net read by an
// inverter
module tiny_bus (data, enable, out);
    input data;
    input enable;
    output out;

    wire enable_b;
    wire z;

    weft_inv_1 u0 (.A(enable), .Y(enable_b));
    weft_ebufn_1 u1 (.A(data), .TE_B(enable_b), .Z(z));
    weft_inv_1 u2 (.A(z), .Y(out));
endmodule
