* study_rc with 1.2 kohm on the signal path, and on VPWR a node behind 100 ohm that the input
* moves through 0.2 pF; both ends of that branch are ideal sources, so the output never sees it
.subckt study_rc A VGND VNB VPB VPWR X
R1 A X.n1 700
R2 X.n1 X 500
R3 VPWR VPWR.n1 100
C1 X VGND 1p
C2 X VNB 0.5p
C3 A VPWR.n1 0.2p
C4 X.n1 VNB 1e-18
.ends
