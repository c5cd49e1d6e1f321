* capacitor groups with no capacitor to a boundary node or VNB, whose common
* mode holds no charge: in net M, M.n2 and M.n5 have their only capacitors to
* the island M.n3 and M.n4; in net Q, the group Q.n2 and Q.n4 lies wholly on
* the islands Q.n2 and Q.n3, and Q.n4
.subckt reduce_common M Q Y VGND VNB
X0 Y M.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Y Q.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 M M.n1 100
R1 M.n1 M.n2 200
R2 M.n2 M.t1 150
R3 M.n3 M.n4 300
R4 M.n5 M.t1 250
R5 Q Q.n1 120
R6 Q.n1 Q.t1 80
R7 Q.n2 Q.n3 350
C0 M VNB 0.2f
C1 M.n1 VNB 1f
C2 M.n2 M.n3 0.5f
C3 M.n4 M.n5 0.7f
C4 M.t1 VNB 0.1f
C5 Q VNB 0.15f
C6 Q.n1 VNB 0.8f
C7 Q.n3 Q.n1 0.6f
C8 Q.n2 Q.n4 0.4f
C9 Q.t1 VNB 0.1f
.ends
