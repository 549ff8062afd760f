* uxt_inv_1, cut down for the chain bench tests
.subckt uxt_inv_1 A VGND VNB VPB VPWR Y
X0 Y__t0 A__t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
X1 Y__t1 A__t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
Rw0 A A__t0 151.028
Rw1 A A__t1 216.9
Rw2 Y Y__t0 265.156
Rw3 Y Y__t1 158.375
Cw0 A__t0 VGND 1e-16
Cw1 A__t1 VPWR 2e-16
Cw2 A__t0 Y__t1 5e-17
Cw3 Y__t0 VPWR 3e-16
Cw4 Y__t1 VNB 4e-16
Cw5 Y__t0 Y__t1 6e-17
.ends uxt_inv_1
