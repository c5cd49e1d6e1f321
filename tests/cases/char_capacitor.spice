* linear 3.3 fF capacitor on the input, output held by a resistor
.subckt char_capacitor A VGND VNB VPB VPWR X
C1 A VGND 3.3f
R1 X VGND 1k
.ends
