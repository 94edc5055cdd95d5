// Timed path: a fanout-of-four chain of inv_1, four stages. Each stage's output drives the next
// stage and three more inv_1 beside the path, out drives four, and every side output carries 1 fF.
module inv1_fo4 (in, out, s1ay, s1by, s1cy, s2ay, s2by, s2cy, s3ay, s3by, s3cy, s4ay, s4by, s4cy,
    s4dy);
  input in;
  output out, s1ay, s1by, s1cy, s2ay, s2by, s2cy, s3ay, s3by, s3cy, s4ay, s4by, s4cy, s4dy;
  wire n1, n2, n3;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__inv_1 u4 (.A(n3), .Y(out));
  sky130_fd_sc_hd__inv_1 s1a (.A(n1), .Y(s1ay));
  sky130_fd_sc_hd__inv_1 s1b (.A(n1), .Y(s1by));
  sky130_fd_sc_hd__inv_1 s1c (.A(n1), .Y(s1cy));
  sky130_fd_sc_hd__inv_1 s2a (.A(n2), .Y(s2ay));
  sky130_fd_sc_hd__inv_1 s2b (.A(n2), .Y(s2by));
  sky130_fd_sc_hd__inv_1 s2c (.A(n2), .Y(s2cy));
  sky130_fd_sc_hd__inv_1 s3a (.A(n3), .Y(s3ay));
  sky130_fd_sc_hd__inv_1 s3b (.A(n3), .Y(s3by));
  sky130_fd_sc_hd__inv_1 s3c (.A(n3), .Y(s3cy));
  sky130_fd_sc_hd__inv_1 s4a (.A(out), .Y(s4ay));
  sky130_fd_sc_hd__inv_1 s4b (.A(out), .Y(s4by));
  sky130_fd_sc_hd__inv_1 s4c (.A(out), .Y(s4cy));
  sky130_fd_sc_hd__inv_1 s4d (.A(out), .Y(s4dy));
endmodule
