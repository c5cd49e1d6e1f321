* gate net shaped like A2 of sky130_fd_sc_hd__a2111oi_2: its second mode nearly
* cancels over the gates, so the order-2 star holds a resistor to VNB
.subckt reduce_star_gate A Y VGND VNB VPB VPWR
X0 VPWR A.t2 Y.t0 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y.t1 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 VGND A.t1 Y.t1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y.t0 A.t3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 A.n1 A.t2 212.1
R1 A.n2 A.t3 212.1
R2 A A.n0 163.6
R3 A A.n3 157.2
R4 A.n2 A.t1 141.8
R5 A.n0 A.t0 141.1
R6 A.n3 A.n1 46
R7 A.n3 A.n2 15.8
R8 A.n1 A.n0 2.88
R9 Y Y.n0 38
R10 Y.n0 Y.t0 26
R11 Y.n0 Y.t1 26
C0 A Y 0.078f
C1 A VGND 0.034f
C2 A VNB 0.055f
C3 A.n0 VNB 0.0120f
C4 A.n1 VNB 0.0134f
C5 A.n2 VNB 0.0166f
C6 A.n3 VNB 0.0093f
C7 A.t0 VNB 0.008f
C8 A.t1 VNB 0.008f
C9 A.t2 VNB 0.013f
C10 A.t3 VNB 0.013f
C11 Y VNB 0.04f
C12 Y.n0 VNB 0.02f
C13 Y.t0 VNB 0.01f
C14 Y.t1 VNB 0.01f
.ends
