// Timed path: clkinv_8 into 1 pF.
module clkinv8_1pf (in, out);
  input in;
  output out;
  sky130_fd_sc_hd__clkinv_8 u1 (.A(in), .Y(out));
endmodule
