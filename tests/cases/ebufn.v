// One three-state buffer timed from its data input and from its enable.
module ebufn (a, te_b, z);
  input a;
  input te_b;
  output z;
  sg13g2_ebufn_2 u0 (.A(a), .TE_B(te_b), .Z(z));
endmodule
