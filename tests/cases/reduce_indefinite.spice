* garbled nets: E has a negative capacitor on an internal node, H has a piece
* that floats with no capacitance, J has a node whose capacitors cancel, and
* L has an island whose only capacitor joins its own two nodes; F has two
* internal nodes joined to each other by a capacitor and to nothing else by
* one, which is valid
.subckt reduce_indefinite E F H J L VNB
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
R6 J J.n1 10
C4 J.n1 VNB 1f
C5 J.n1 VNB -1f
R7 L L.n1 10
C6 L.n1 VNB 1f
R8 L.n2 L.n3 10
C7 L.n2 L.n3 1f
.ends
