* one internal node: decay rate 1 / (1 kohm * 1 fF) = 1e12 per second
.subckt reduce_pole P VNB
R0 P P.n1 1k
C0 P.n1 VNB 1f
C1 P VNB 0.1f
.ends
