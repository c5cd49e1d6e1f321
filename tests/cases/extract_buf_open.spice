* the rc netlist of extract_buf_rc.spice with R5 left out, so a_27_47 is open

.subckt buf A VGND VNB VPB VPWR X
X0 a_27_47.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 a_27_47.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X2 X.t0 a_27_47.t2 VGND.t1 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X3 VPWR.t1 a_27_47.t3 X.t1 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.n0 10.5
R1 A.n0 A.t0 40.2
R2 A.n0 A.t1 38.7
R3 a_27_47.t0 a_27_47.n0 20.1
R4 a_27_47.t1 a_27_47.n0 22.3
R6 a_27_47.n0 a_27_47.t3 47.5
R7 VGND VGND.t0 12
R8 VGND VGND.t1 12.5
R9 VPWR VPWR.t0 11
R10 VPWR VPWR.t1 11.5
R11 X X.t0 15
R12 X X.t1 15.5
R13 VNB VNB.t0 300
R14 VNB VNB.t1 310
R15 VPB VPB.t0 250
R16 VPB VPB.t1 260
C0 A.n0 VNB 0.12f
C1 a_27_47.n0 VNB 0.31f
C2 X VNB 0.2f
C3 a_27_47.n0 A.n0 0.05f
C4 X VPWR 0.08f
C5 VGND VPWR 0.1f
C6 X a_27_47.n0 0
.ends
