// Two three-state buffers that drive one bus, one enabled and one disabled on every timed path.
module ebufn_bus (a1, a2, te_b1, te_b2, bus);
  input a1;
  input a2;
  input te_b1;
  input te_b2;
  output bus;
  sg13g2_ebufn_2 u1 (.A(a1), .TE_B(te_b1), .Z(bus));
  sg13g2_ebufn_2 u2 (.A(a2), .TE_B(te_b2), .Z(bus));
endmodule
