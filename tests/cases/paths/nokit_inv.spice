* Test case: a made-up inverter subckt with the sky130_fd_sc_hd port order.
.subckt nokit_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB nokit_nfet w=0.65 l=0.15
X1 Y A VPWR VPB nokit_pfet w=1 l=0.15
.ends
