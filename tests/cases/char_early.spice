* buffer stand-in whose output switches as its input passes 0.45 V, a quarter of the
* swing, so its output rises before the input's 50% point and falls after it
.subckt char_early A VGND VNB VPB VPWR X
B1 X VGND V=1.8/(1+exp(-(V(A)-0.45)/0.01))
.ends
