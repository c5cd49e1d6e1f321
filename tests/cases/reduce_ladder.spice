* rc ladder on a gate net, with a coupled node, a node without capacitance
* and a substrate net that has its own resistors to VNB
.subckt reduce_ladder A Y VGND VNB
X0 Y A.t1 VGND VNB.t0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 A A.n1 12.5
R1 A.n1 A.n2 31.0
R2 A.n2 A.n3 18.2
R3 A.n3 A.n4 44.7
R4 A.n4 A.n5 26.9
R5 A.n5 A.n6 15.3
R6 A.n6 A.n7 38.4
R7 A.n7 A.n8 21.6
R8 A.n8 A.n9 9.8
R9 A.n9 A.t1 57.1
R10 VNB.t0 VNB.n1 300
R11 VNB.n1 VNB 200
C0 A VNB 0.11f
C1 A.n1 VNB 0.42f
C2 A.n2 VNB 0.27f
C3 A.n3 VNB 0.65f
C4 A.n4 VNB 0.31f
C5 A.n5 VNB 0.18f
C6 A.n6 VNB 0.53f
C7 A.n7 VNB 0.24f
C8 A.n8 VNB 0.37f
C9 A.t1 VNB 0.09f
C10 A.n5 Y 0.06f
C11 A.n3 A.n4 0.08f
C12 VNB.n1 VNB 0.2f
C13 Y VNB 0.5f
.ends
