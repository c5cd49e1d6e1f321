* rc stand-in for sky130_fd_sc_hd__buf_8: the input drives the output through 1 kohm
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
R1 A X 1k
C1 X VGND 2f
.ends
