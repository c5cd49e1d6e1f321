.subckt cell A Y VGND VNB VPB VPWR
R0 A A.t0 12.5
R1 A.t0 Y.t0 1
R2 Y Y.t0 1
.ends
