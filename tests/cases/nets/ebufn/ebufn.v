// weft_ebufn_1 into a lumped load on the port out

// Each run times one of in and te_b, and the other is disabled, so one
// netlist serves the data arc and the enable arc.
module ebufn_load (in, te_b, out);
  input in;
  input te_b;
  output out;

  weft_ebufn_1 u1 (.A(in), .TE_B(te_b), .Z(out));
endmodule
