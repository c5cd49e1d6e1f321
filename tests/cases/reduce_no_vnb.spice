* no VNB port to serve as the reference
.subckt reduce_no_vnb P VGND
R0 P P.n1 1k
C0 P.n1 VGND 1f
.ends
