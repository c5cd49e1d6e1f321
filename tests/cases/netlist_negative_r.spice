* extraction with a negative resistor on its fourth line
.subckt netlist_negative_r A Y VGND VNB
R0 A A.n1 12.5
R1 A.n1 Y -3
C0 A.n1 VNB 0.5f
.ends
