* gate net fanning out from a hub to eight branches of three nodes that
* differ by 2% in resistance, so their modes come in tight clusters and
* the 25 internal nodes outnumber the Lanczos steps at low order
.subckt reduce_cluster K Y VGND VNB
X1 Y K.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 Y K.t2 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 Y K.t3 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 Y K.t4 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 Y K.t5 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 Y K.t6 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 Y K.t7 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 Y K.t8 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 K K.n0 20
R1 K.n0 K.n1 102
R2 K.n1 K.n2 102
R3 K.n2 K.n3 102
R4 K.n3 K.t1 102
R5 K.n0 K.n4 104
R6 K.n4 K.n5 104
R7 K.n5 K.n6 104
R8 K.n6 K.t2 104
R9 K.n0 K.n7 106
R10 K.n7 K.n8 106
R11 K.n8 K.n9 106
R12 K.n9 K.t3 106
R13 K.n0 K.n10 108
R14 K.n10 K.n11 108
R15 K.n11 K.n12 108
R16 K.n12 K.t4 108
R17 K.n0 K.n13 110
R18 K.n13 K.n14 110
R19 K.n14 K.n15 110
R20 K.n15 K.t5 110
R21 K.n0 K.n16 112
R22 K.n16 K.n17 112
R23 K.n17 K.n18 112
R24 K.n18 K.t6 112
R25 K.n0 K.n19 114
R26 K.n19 K.n20 114
R27 K.n20 K.n21 114
R28 K.n21 K.t7 114
R29 K.n0 K.n22 116
R30 K.n22 K.n23 116
R31 K.n23 K.n24 116
R32 K.n24 K.t8 116
C0 K.n0 VNB 0.3f
C1 K.n1 VNB 0.5f
C2 K.n2 VNB 0.5f
C3 K.n3 VNB 0.5f
C4 K.n4 VNB 0.5f
C5 K.n5 VNB 0.5f
C6 K.n6 VNB 0.5f
C7 K.n7 VNB 0.5f
C8 K.n8 VNB 0.5f
C9 K.n9 VNB 0.5f
C10 K.n10 VNB 0.5f
C11 K.n11 VNB 0.5f
C12 K.n12 VNB 0.5f
C13 K.n13 VNB 0.5f
C14 K.n14 VNB 0.5f
C15 K.n15 VNB 0.5f
C16 K.n16 VNB 0.5f
C17 K.n17 VNB 0.5f
C18 K.n18 VNB 0.5f
C19 K.n19 VNB 0.5f
C20 K.n20 VNB 0.5f
C21 K.n21 VNB 0.5f
C22 K.n22 VNB 0.5f
C23 K.n23 VNB 0.5f
C24 K.n24 VNB 0.5f
C25 K VNB 0.2f
C26 K.t1 VNB 0.05f
C27 K.t2 VNB 0.05f
C28 K.t3 VNB 0.05f
C29 K.t4 VNB 0.05f
C30 K.t5 VNB 0.05f
C31 K.t6 VNB 0.05f
C32 K.t7 VNB 0.05f
C33 K.t8 VNB 0.05f
.ends
