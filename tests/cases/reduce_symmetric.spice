* mirror-symmetric net fed at its centre, so the second mode is odd and its
* residue sums to zero over the boundary nodes
.subckt reduce_symmetric S Y VGND VNB
X0 Y S.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Y S.t2 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 S S.n2 50
R1 S.t1 S.n1 50
R2 S.n1 S.n2 50
R3 S.n2 S.n3 50
R4 S.n3 S.t2 50
C0 S.n1 VNB 1f
C1 S.n2 VNB 1f
C2 S.n3 VNB 1f
C3 S VNB 0.2f
C4 S.t1 VNB 0.1f
C5 S.t2 VNB 0.1f
.ends
