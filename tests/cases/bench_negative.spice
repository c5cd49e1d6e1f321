* benchmark count case: 10 nodes, 4 resistors with 1 negative, 5 capacitors with 3 negative and a zero capacitor
.subckt bench_negative A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R1 A A.t1 10
R2 A.t1 A.t2 -4
R3 X X.t1 25
R4 X.t1 X.t2 7.5
C1 A.t1 VNB 1f
C2 A.t2 VNB -0.2f
C3 X.t1 VNB -0.1f
C4 X.t2 A.t2 -0.05f
C5 X.t2 VNB 2f
C6 X VNB 0
.ends
