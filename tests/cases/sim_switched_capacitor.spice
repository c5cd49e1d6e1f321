* input with 1 fF to ground and 2 fF behind a one-way switch: a rising input charges both, a falling one only the 1 fF
.subckt sim_switched_capacitor A VGND VNB VPB VPWR X
C1 A VGND 1f
S1 A B A B oneway
C2 B VGND 2f
R1 X VGND 1k
* closes when A is 1 mV above B, opens when A falls below B
.model oneway sw vt=0.5m vh=0.5m ron=1 roff=1e15
.ends
