* hand-sized extraction for the resistor shorting: the nets A, Y, VGND and VPWR each merge
* into their port, a_5 into its first node a_5.t0; VNB and VPB have no resistors
.subckt study_short A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15 nrd=0 nrs=0
X1 Y.t1 A.t1 VPWR.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X2 Y.t1 a_5.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
R0 A A.n1 10
R1 A.n1 A.t0 20
R2 A.n1 A.t1 30
R3 Y.t0 Y.t1 40
R4 Y.t1 Y 50
R5 VGND VGND.t0 60
R6 VPWR VPWR.n1 70
R7 VPWR.n1 VPWR.t0 80
R8 a_5.t0 a_5.t1 90
C0 A.n1 A.t0 1f
C1 Y.t0 VGND.t0 2f
C2 VPWR.n1 VPWR.t0 3f
C3 Y VNB 4f
C4 Y.t0 Y.t1 5f
C5 a_5.t1 VNB 6f
.ends
