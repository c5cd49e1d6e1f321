* hand-sized extraction with a net of generated name, a_7, coupled to the port net Y;
* Magic writes the named coupling Y to VGND and no coupling of a_7
.subckt extract_coupled A VGND VNB VPB VPWR Y
X0 Y.t0 a_7.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
X1 Y.t1 A.t0 VPWR.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X2 a_7.t1 A.t1 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
R0 A A.t0 10
R1 A A.t1 10
R2 Y Y.t0 50
R3 Y.t0 Y.t1 50
R4 VGND VGND.t0 20
R5 VPWR VPWR.t0 20
R6 a_7.t0 a_7.n0 100
R7 a_7.n0 a_7.t1 300
C0 Y VGND 2f
C1 Y VNB 1f
C2 Y.t0 VNB 1f
C3 Y.t1 VNB 3f
C4 a_7.t0 VNB 1f
C5 a_7.n0 VNB 2f
C6 a_7.t1 VNB 1f
.ends
