* the coupling capacitor CA__1 carries the name that the reduction gives to
* the first remainder capacitor of net A
.subckt reduce_clash A Y VGND VNB
X0 Y A.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 A A.n1 40
R1 A.n1 A.t1 60
C0 A.n1 VNB 0.5f
C1 A VNB 0.1f
CA__1 A.t1 Y 0.05f
.ends
