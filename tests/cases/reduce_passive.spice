* nets at the passivity limit, values worked by hand: in CI and CP a negative
* capacitor between the two boundary nodes (1 fF each to VNB) puts the least
* eigenvalue of C0 at 1 - 2 y / 1 fF, which is -0.99e-9 and -1.01e-9 of the
* largest (1 fF); in GI and GP the edges GI-GI.t1 and GI-GI.t2 have 1 mS and a
* negative resistor of -1 / b joins GI.t1 and GI.t2, so Go has the eigenvalues
* 0, 3 mS and 1 mS - 2 b, which is -0.99e-9 and -1.01e-9 of 3 mS; each net
* has a capacitance-free internal node, so it is reduced
.subckt reduce_passive CI CP GI GP Y VGND VNB
X0 Y CI.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Y CP.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 Y GI.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 Y GI.t2 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 Y GP.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 Y GP.t2 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 CI CI.n1 500
R1 CI.n1 CI.t1 500
R2 CP CP.n1 500
R3 CP.n1 CP.t1 500
R4 GI GI.n1 500
R5 GI.n1 GI.t1 500
R6 GI GI.t2 1000
R7 GI.t1 GI.t2 -1999.9999940599998
R8 GP GP.n1 500
R9 GP.n1 GP.t1 500
R10 GP GP.t2 1000
R11 GP.t1 GP.t2 -1999.9999939399997
C0 CI VNB 1f
C1 CI.t1 VNB 1f
C2 CI CI.t1 -5.000000004950001e-16
C3 CP VNB 1f
C4 CP.t1 VNB 1f
C5 CP CP.t1 -5.000000005050001e-16
C6 GI VNB 1f
C7 GI.t1 VNB 1f
C8 GI.t2 VNB 1f
C9 GP VNB 1f
C10 GP.t1 VNB 1f
C11 GP.t2 VNB 1f
.ends
