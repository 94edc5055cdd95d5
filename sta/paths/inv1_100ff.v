// Timed path: inv_1 into 100 fF.
module inv1_100ff (in, out);
  input in;
  output out;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(out));
endmodule
