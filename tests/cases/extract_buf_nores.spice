* hand-written rc netlist of a two-stage buffer as Magic writes it when extresist
* runs without a selected cell: capacitors and no resistors

.subckt buf A VGND VNB VPB VPWR X
X0 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X2 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 A VNB 0.12f
C1 a_27_47# VNB 0.31f
C2 X VNB 0.2f
C3 a_27_47# A 0.05f
C4 X VPWR 0.08f
C5 VGND VPWR 0.1f
.ends
