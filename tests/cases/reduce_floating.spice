* net Z touches no device, port or coupling capacitor, so it has internal
* nodes and no boundary node
.subckt reduce_floating A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 Z.n1 Z.n2 50
C0 Z.n1 VNB 0.2f
C1 Z.n2 VNB 0.3f
.ends
