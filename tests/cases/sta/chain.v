// Three kit cells in a path: input, inverter, nand, flop. For the unit check of uvix scale.
module chain (a, b, clk, q);
  input a, b, clk;
  output q;
  wire n1, n2;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(b), .Y(n2));
  sky130_fd_sc_hd__dfxtp_1 u3 (.CLK(clk), .D(n2), .Q(q));
endmodule
