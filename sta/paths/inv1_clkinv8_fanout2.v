// Timed path: inv_1 and clkinv_8 in turn, each inv_1 output also driving a second clkinv_8 beside the path.
module inv1_clkinv8_fanout2 (in, out, s1y, s3y);
  input in;
  output out, s1y, s3y;
  wire n1, n2, n3;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__clkinv_8 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__clkinv_8 s1 (.A(n1), .Y(s1y));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__clkinv_8 u4 (.A(n3), .Y(out));
  sky130_fd_sc_hd__clkinv_8 s3 (.A(n3), .Y(s3y));
endmodule
