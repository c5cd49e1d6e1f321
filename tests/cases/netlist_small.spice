* two nets with a coupling capacitor and one zero capacitor
.subckt cell A Y VGND VNB VPB VPWR
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1 pd=1
R0 A A.t0 12.5
R1 Y Y.t0 2k
C0 A Y 0.5f
C1 A.t0 VNB 0
C2 Y.t0 VNB 1.5e-15
.ends
