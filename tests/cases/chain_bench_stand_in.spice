* uxt_chain_test as cell instances with each cell's own extraction
.subckt uxt_chain_test A X VPWR VGND
Xstage_1_1 A VGND VGND VPWR VPWR node_01 uxt_inv_1
Xstage_2_1 node_01 VGND VGND VPWR VPWR X uxt_inv_2
Xstage_2_2 node_01 VGND VGND VPWR VPWR X uxt_inv_1
.ends uxt_chain_test
.subckt uxt_inv_1 A VGND VNB VPB VPWR Y
X0 Y__t0 A__t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
X1 Y__t1 A__t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
Cw0 A__t0 VGND 1e-16
Cw1 A__t1 VPWR 2e-16
Cw2 A__t0 Y__t1 5e-17
Cw3 Y__t0 VPWR 3e-16
Cw4 Y__t1 VNB 4e-16
Cw5 Y__t0 Y__t1 6e-17
.ends uxt_inv_1
.subckt uxt_inv_2 A VGND VNB VPB VPWR Y
X0 Y__t0 A__t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15 m=2
X1 Y__t1 A__t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.645 l=0.15 m=2
Cw0 A__t0 VGND 3e-16
Cw1 A__t1 VPWR 4e-16
Cw2 A__t0 Y__t1 1e-16
Cw3 Y__t0 VPWR 6e-16
Cw4 Y__t1 VNB 7e-16
Cw5 Y__t0 Y__t1 8e-17
.ends uxt_inv_2
