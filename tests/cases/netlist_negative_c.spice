* extraction with a negative capacitor on its fifth line
.subckt netlist_negative_c A Y VGND VNB
R0 A A.n1 12.5
R1 A.n1 Y 3
C0 A.n1 VNB -0.5f
.ends
