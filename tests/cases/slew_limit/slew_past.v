// A weft_inv_1 whose output runs through an RC line to a second
// weft_inv_1, for tests/unit/slew_limit.test
module slew_past (in, out);
  input in;
  output out;
  wire n0, n1;
  weft_inv_2 u0 (.A(in), .Y(n0));
  weft_inv_1 u1 (.A(n0), .Y(n1));
  weft_inv_1 u2 (.A(n1), .Y(out));
endmodule
