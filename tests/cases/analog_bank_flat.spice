* uxt_bank, a made-up flat extraction of a bank around the walk tests' ring
.subckt uxt_bank EN ADDR0 OUT VPWR VGND
Xenable_0 ring_inv_1_node_00__enable_t0 ring_inv_1_node_02__enable_t0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
Xenable_1 ring_inv_1_node_00__enable_t0 ring_inv_1_select_1_0_inverter_y__enable_t0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
Xenable_2 ring_inv_1_node_00__enable_t1 ring_inv_1_node_02__enable_t0 enable_a_n1 VGND sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
Xenable_3 enable_a_n1 ring_inv_1_select_1_0_inverter_y__enable_t0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
Xstage_01_0 ring_inv_1_node_01__stage_01_t0 ring_inv_1_node_00__stage_01_t1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
Xstage_01_1 ring_inv_1_node_01__stage_01_t1 ring_inv_1_node_00__stage_01_t0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
Xstage_02_0 ring_inv_1_node_02__stage_02_t0 ring_inv_1_node_01__stage_02_t1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
Xstage_02_1 ring_inv_1_node_02__stage_02_t1 ring_inv_1_node_01__stage_02_t0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
Xtap_0 ring_inv_1_tap_y__tap_t0 ring_inv_1_node_01__tap_t1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
Xtap_1 ring_inv_1_tap_y__tap_t1 ring_inv_1_node_01__tap_t0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
R0 ring_inv_1_node_02 ring_inv_1_node_02__enable_t0 180.2
R1 ring_inv_1_select_1_0_inverter_y ring_inv_1_select_1_0_inverter_y__enable_t0 175.6
R2 ring_inv_1_node_00 ring_inv_1_node_00__enable_t0 240.1
R3 ring_inv_1_node_00 ring_inv_1_node_00__enable_t1 130.8
R4 ring_inv_1_node_00 ring_inv_1_node_00__stage_01_t0 151.028
R5 ring_inv_1_node_00 ring_inv_1_node_00__stage_01_t1 216.9
R6 ring_inv_1_node_01 ring_inv_1_node_01__stage_01_t0 265.156
R7 ring_inv_1_node_01 ring_inv_1_node_01__stage_01_t1 158.375
R8 ring_inv_1_node_01 ring_inv_1_node_01__stage_02_t0 151.028
R9 ring_inv_1_node_01 ring_inv_1_node_01__stage_02_t1 216.9
R10 ring_inv_1_node_02 ring_inv_1_node_02__stage_02_t0 265.156
R11 ring_inv_1_node_02 ring_inv_1_node_02__stage_02_t1 158.375
R12 ring_inv_1_node_01 ring_inv_1_node_01__tap_t0 151.028
R13 ring_inv_1_node_01 ring_inv_1_node_01__tap_t1 216.9
R14 ring_inv_1_tap_y ring_inv_1_tap_y__tap_t0 265.156
R15 ring_inv_1_tap_y ring_inv_1_tap_y__tap_t1 158.375
R16 ring_inv_1_node_00 ring_inv_1_node_00__w0 12.5
R17 ring_inv_1_node_01 ring_inv_1_node_01__w0 14.1
R18 ring_inv_1_node_02 ring_inv_1_node_02__w1 9.7
C0 ring_inv_1_node_02__enable_t0 VGND 2e-16
C1 ring_inv_1_node_02 ring_inv_1_select_1_0_inverter_y__enable_t0 4e-17
C2 ring_inv_1_node_00__enable_t0 VPWR 5e-16
C3 ring_inv_1_node_00 VGND 3e-16
C4 ring_inv_1_select_1_0_inverter_y__enable_t0 VGND 1e-16
C5 ring_inv_1_node_00__stage_01_t0 VGND 1e-16
C6 ring_inv_1_node_00__stage_01_t1 VPWR 2e-16
C7 ring_inv_1_node_00__stage_01_t0 ring_inv_1_node_01__stage_01_t1 5e-17
C8 ring_inv_1_node_01__stage_01_t0 VPWR 3e-16
C9 ring_inv_1_node_01__stage_01_t1 VGND 4e-16
C10 ring_inv_1_node_01__stage_01_t0 ring_inv_1_node_01__stage_01_t1 6e-17
C11 ring_inv_1_node_01__stage_02_t0 VGND 1e-16
C12 ring_inv_1_node_01__stage_02_t1 VPWR 2e-16
C13 ring_inv_1_node_01__stage_02_t0 ring_inv_1_node_02__stage_02_t1 5e-17
C14 ring_inv_1_node_02__stage_02_t0 VPWR 3e-16
C15 ring_inv_1_node_02__stage_02_t1 VGND 4e-16
C16 ring_inv_1_node_02__stage_02_t0 ring_inv_1_node_02__stage_02_t1 6e-17
C17 ring_inv_1_node_01__tap_t0 VGND 1e-16
C18 ring_inv_1_node_01__tap_t1 VPWR 2e-16
C19 ring_inv_1_node_01__tap_t0 ring_inv_1_tap_y__tap_t1 5e-17
C20 ring_inv_1_tap_y__tap_t0 VPWR 3e-16
C21 ring_inv_1_tap_y__tap_t1 VGND 4e-16
C22 ring_inv_1_tap_y__tap_t0 ring_inv_1_tap_y__tap_t1 6e-17
C23 ring_inv_1_node_00 VGND 2.5e-16
C24 ring_inv_1_node_00__w0 ring_inv_1_node_01__w0 1e-16
C25 ring_inv_1_node_01__w0 VGND 3e-16
C26 ring_inv_1_node_01 ring_inv_1_node_02 4e-17
C27 ring_inv_1_node_02 VPWR 2e-16
C28 ring_inv_1_node_02 ring_inv_1_node_02__w1 9e-17
C29 ring_inv_1_tap_y VGND 1.2e-16
C30 ring_inv_1_node_01__w0 ring_inv_2_node_00 2e-16
C31 OUT__driver_t0 ring_inv_1_tap_y 5e-17
C32 OUT VGND 1e-15
C33 ring_inv_2_node_00 VGND 7e-16
.ends uxt_bank
