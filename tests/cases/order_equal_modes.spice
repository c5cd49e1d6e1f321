* two modes of nearly equal rate: 100 ohm, 10 kohm and 100 ohm in series with 1 fF at
* each inner node, where an entry-relative error of the transfer entry rises from order
* 0 to order 1 of an exact reduction
.subckt order_equal_modes N Y VNB
X0 Y N.t1 VNB VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 N N.n1 100
R1 N.n1 N.n2 10k
R2 N.n2 N.t1 100
C0 N.n1 VNB 1f
C1 N.n2 VNB 1f
.ends
