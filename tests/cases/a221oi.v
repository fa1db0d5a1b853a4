// Two a221oi_1 that share their inputs, the second with B1 inverted, so A1 and C1 switch under two side states each.
module a221oi (a1, a2, b1, b2, c1, y0, y1);
  input a1;
  input a2;
  input b1;
  input b2;
  input c1;
  output y0;
  output y1;
  wire nb1;
  sg13g2_a221oi_1 u0 (.A1(a1), .A2(a2), .B1(b1), .B2(b2), .C1(c1), .Y(y0));
  sg13g2_inv_1 v1 (.A(b1), .Y(nb1));
  sg13g2_a221oi_1 u1 (.A1(a1), .A2(a2), .B1(nb1), .B2(b2), .C1(c1), .Y(y1));
endmodule
