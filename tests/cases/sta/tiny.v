// Two tiny inverters in a row
module tiny (in, out);
  input in;
  output out;
  wire n1;
  tiny_inv u1 (.A(in), .Y(n1));
  tiny_inv u2 (.A(n1), .Y(out));
endmodule
