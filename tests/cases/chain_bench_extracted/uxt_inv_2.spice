* uxt_inv_2, cut down for the chain bench tests
.subckt uxt_inv_2 A VGND VNB VPB VPWR Y
X0 Y__t0 A__t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15 m=2
X1 Y__t1 A__t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.645 l=0.15 m=2
Rw0 A A__t0 98.4
Rw1 A A__t1 120.3
Rw2 Y Y__t0 140.2
Rw3 Y Y__t1 88.9
Cw0 A__t0 VGND 3e-16
Cw1 A__t1 VPWR 4e-16
Cw2 A__t0 Y__t1 1e-16
Cw3 Y__t0 VPWR 6e-16
Cw4 Y__t1 VNB 7e-16
Cw5 Y__t0 Y__t1 8e-17
.ends uxt_inv_2
