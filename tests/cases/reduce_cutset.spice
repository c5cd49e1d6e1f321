* capacitor cutsets: net B holds two islands, one coupled to its internal
* nodes, and net D holds one island between its port and VNB
.subckt reduce_cutset B D Y VGND VNB
X0 Y B.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Y D.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 B B.n1 40
R1 B.n1 B.n2 65
R2 B.n2 B.t1 30
R3 B.n3 B.n4 120
R4 D D.t1 100
R5 D.n1 D.n2 500
C0 B VNB 0.2f
C1 B.n1 VNB 0.5f
C2 B.n2 VNB 0.7f
C3 B.t1 VNB 0.1f
C4 B.n3 B.n1 1.0f
C5 B.n3 B.n4 0.2f
C6 B.n4 VNB 0.8f
C7 B.n5 B.n2 0.6f
C8 B.n5 B.t1 0.3f
C9 B.n5 VNB 0.4f
C10 B.n4 B.n5 0.25f
C11 D VNB 0.1f
C12 D.t1 VNB 0.05f
C13 D.n1 D 2f
C14 D.n2 VNB 3f
.ends
