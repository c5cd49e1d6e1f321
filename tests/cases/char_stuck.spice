* stand-in for sky130_fd_sc_hd__buf_8 whose output never leaves ground
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
C1 A VGND 2f
R1 X VGND 1k
.ends
