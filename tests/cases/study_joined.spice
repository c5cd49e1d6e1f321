* resistors from the input to the output, which shorting would make one node
.subckt study_joined A VGND VNB VPB VPWR X
R1 A X.n1 700
R2 X.n1 X 500
C1 X VGND 1p
.ends
