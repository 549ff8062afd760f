* uxt_chain_test, a made-up flat extraction for the chain bench tests
.subckt uxt_chain_test A X VPWR VGND
Xstage_1_1_0 node_01__stage_1_1_t0 A__stage_1_1_t1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
Xstage_1_1_1 node_01__stage_1_1_t1 A__stage_1_1_t0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
Xstage_2_1_0 X__stage_2_1_t0 node_01__stage_2_1_t1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15 m=2
Xstage_2_1_1 X__stage_2_1_t1 node_01__stage_2_1_t0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.645 l=0.15 m=2
Xstage_2_2_0 X__stage_2_2_t0 node_01__stage_2_2_t1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
Xstage_2_2_1 X__stage_2_2_t1 node_01__stage_2_2_t0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
R0 A A__stage_1_1_t0 151.028
R1 A A__stage_1_1_t1 216.9
R2 node_01 node_01__stage_1_1_t0 265.156
R3 node_01 node_01__stage_1_1_t1 158.375
R4 node_01 node_01__stage_2_1_t0 98.4
R5 node_01 node_01__stage_2_1_t1 120.3
R6 node_01 node_01__stage_2_2_t0 151.028
R7 node_01 node_01__stage_2_2_t1 216.9
R8 X X__stage_2_1_t0 140.2
R9 X X__stage_2_1_t1 88.9
R10 X X__stage_2_2_t0 265.156
R11 X X__stage_2_2_t1 158.375
R12 node_01 node_01__w0 11.3
R13 X X__w0 7.9
C0 A__stage_1_1_t0 VGND 1e-16
C1 A__stage_1_1_t1 VPWR 2e-16
C2 A__stage_1_1_t0 node_01__stage_1_1_t1 5e-17
C3 node_01__stage_1_1_t0 VPWR 3e-16
C4 node_01__stage_1_1_t1 VGND 4e-16
C5 node_01__stage_1_1_t0 node_01__stage_1_1_t1 6e-17
C6 node_01__stage_2_1_t0 VGND 3e-16
C7 node_01__stage_2_1_t1 VPWR 4e-16
C8 node_01__stage_2_1_t0 X__stage_2_1_t1 1e-16
C9 X__stage_2_1_t0 VPWR 6e-16
C10 X__stage_2_1_t1 VGND 7e-16
C11 X__stage_2_1_t0 X__stage_2_1_t1 8e-17
C12 node_01__stage_2_2_t0 VGND 1e-16
C13 node_01__stage_2_2_t1 VPWR 2e-16
C14 node_01__stage_2_2_t0 X__stage_2_2_t1 5e-17
C15 X__stage_2_2_t0 VPWR 3e-16
C16 X__stage_2_2_t1 VGND 4e-16
C17 X__stage_2_2_t0 X__stage_2_2_t1 6e-17
C18 A VGND 1.5e-16
C19 node_01 VGND 2.5e-16
C20 node_01__w0 X__w0 1e-16
C21 X VGND 5e-16
C22 X VPWR 2e-16
C23 X__w0 X 9e-17
.ends uxt_chain_test
