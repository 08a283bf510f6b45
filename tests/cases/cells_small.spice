* pin order of five kit cells, bodies left out
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
.subckt sky130_fd_sc_hd__dlrtn_1 D GATE_N RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB
+ VPB VPWR Y
.ends
