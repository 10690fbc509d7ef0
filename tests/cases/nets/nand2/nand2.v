// Ladder net driven by weft_nand2_1 with B held high, into weft_inv_4

// The net is named wire, which is a Verilog keyword, so it is written as an
// escaped identifier. B is a constant, so OpenSTA times A alone.
module nand2_ladder (in, out);
  input in;
  output out;
  wire \wire ;

  weft_nand2_1 u1 (.A(in), .B(1'b1), .Y(\wire ));
  weft_inv_4 u2 (.A(\wire ), .Y(out));
endmodule
