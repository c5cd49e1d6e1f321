* study_rc with 0.5 pF more on the output, to the substrate
.subckt study_rc A VGND VNB VPB VPWR X
R1 A X 1k
C1 X VGND 1p
C2 X VNB 0.5p
.ends
