// Test case: two inverters, the first also driving a side inverter.
module two_stage (in, out, side);
  input in;
  output out, side;
  wire n1;
  /* the path */
  nokit_inv u1 (.A(in), .Y(n1));
  nokit_inv u2 (.A(n1), .Y(out));
  nokit_inv s1 (.Y(side), .A(n1));
endmodule
