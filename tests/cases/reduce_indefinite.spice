* garbled nets: E has a negative capacitor on an internal node, F has two
* internal nodes joined only to each other by a capacitor, H has a piece
* that floats with no capacitance
.subckt reduce_indefinite E F H VNB
R0 E E.n1 10
R1 E.n1 E.n2 10
C0 E.n1 VNB -0.5f
C1 E.n2 VNB 0.2f
R2 F F.n1 10
R3 F.n1 F.n2 10
C2 F.n1 F.n2 1f
R4 H H.n1 10
R5 H.n2 H.n3 10
C3 H.n1 VNB 1f
.ends
