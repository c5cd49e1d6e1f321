* gate net with three resistive islands held only by capacitors (I.n4 alone,
* I.n5 and I.n6 joined by a resistor, and I.n7) beside three plain internal
* nodes, so it has seven states, three zero modes and four poles
.subckt reduce_islands I Y VGND VNB
X0 Y I.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Y I.t2 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 I I.n1 80
R1 I.n1 I.n2 120
R2 I.n2 I.t1 60
R3 I.n2 I.n3 150
R4 I.n3 I.t2 90
R5 I.n5 I.n6 400
C0 I VNB 0.1f
C1 I.n1 VNB 0.6f
C2 I.n2 VNB 0.4f
C3 I.n3 VNB 0.5f
C4 I.t1 VNB 0.08f
C5 I.t2 VNB 0.07f
C6 I.n4 I.n1 0.9f
C7 I.n4 VNB 0.3f
C8 I.n5 I.n2 0.7f
C9 I.n6 I.n3 0.45f
C10 I.n7 I.t1 0.35f
C11 I.n7 I.n3 0.25f
.ends
