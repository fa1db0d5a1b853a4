// Large inverters that each drive one small gate input.
module light_load (a8, a4, y8, y4);
  input a8;
  input a4;
  output y8;
  output y4;
  wire n8;
  wire n4;
  sg13g2_inv_8 u8 (.A(a8), .Y(n8));
  sg13g2_inv_1 v8 (.A(n8), .Y(y8));
  sg13g2_inv_4 u4 (.A(a4), .Y(n4));
  sg13g2_inv_1 v4 (.A(n4), .Y(y4));
endmodule
