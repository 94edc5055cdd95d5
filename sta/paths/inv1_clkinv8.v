// Timed path: inv_1 and clkinv_8 in turn, one input a net.
module inv1_clkinv8 (in, out);
  input in;
  output out;
  wire n1, n2, n3;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__clkinv_8 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__clkinv_8 u4 (.A(n3), .Y(out));
endmodule
