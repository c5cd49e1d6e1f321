* input tied to ground by a source inside the cell, so the input source closes a loop of sources and no operating point exists
.subckt sim_shorted_input A VGND VNB VPB VPWR X
V1 A VGND 0
R1 A X 1k
C1 X VGND 1p
.ends
