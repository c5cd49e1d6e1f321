* rc stand-in for study_rc: 1 kohm from the input to the output, 1 pF to ground
.subckt study_rc A VGND VNB VPB VPWR X
R1 A X 1k
C1 X VGND 1p
.ends
