// Ladder net: weft_inv_1 driving weft_inv_4 through a three-segment RC wire

// The net is named wire, which is a Verilog keyword, so it is written as an
// escaped identifier. The SPEF names it wire.
module ladder (in, out);
  input in;
  output out;
  wire \wire ;

  weft_inv_1 u1 (.A(in), .Y(\wire ));
  weft_inv_4 u2 (.A(\wire ), .Y(out));
endmodule
