// An enable driver and one three-state buffer onto a port
module stage (in, data, out);
  input in;
  input data;
  output out;
  wire en;
  weft_inv_2 u1 (.A(in), .Y(en));
  weft_ebufn_1 u2 (.A(data), .TE_B(en), .Z(out));
endmodule
