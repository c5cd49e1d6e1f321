.subckt cell A Y VGND VNB VPB VPWR
R0 A A.t0 12.5
C0 A Y 0.5q
.ends
