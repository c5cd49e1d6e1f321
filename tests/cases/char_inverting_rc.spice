* ideal inverter (vpwr minus the input) behind 1 kohm with 1 pF to ground
.subckt char_inverting_rc A VGND VNB VPB VPWR X
E1 drive VGND VPWR A 1
R1 drive X 1k
C1 X VGND 1p
.ends
