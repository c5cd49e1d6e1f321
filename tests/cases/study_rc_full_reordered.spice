* study_rc_full.spice with its elements in another order
.subckt study_rc A VGND VNB VPB VPWR X
C4 X.n1 VNB 1e-18
C3 A VPWR.n1 0.2p
R3 VPWR VPWR.n1 100
C2 X VNB 0.5p
R2 X.n1 X 500
C1 X VGND 1p
R1 A X.n1 700
.ends
