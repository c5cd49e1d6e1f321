* three-state stand-ins for cells of char_three_state.lib, each with 1 pF at Z. They hold ideal elements,
* which the netlist reader refuses, so the tests build their benches without it.

* 1 kohm from a copy of A behind an ideal switch that is on while TE_B is below 0.9 V
.subckt ts_buffer A TE_B VGND VPWR Z
E1 D VGND A VGND 1
R1 D M 1k
S1 M Z VGND TE_B on_low
C1 Z VGND 1p
.ends
.model on_low sw vt=-0.9 vh=0 ron=1m roff=1e15

* 1 mS from a copy of A, falling linearly to nothing as TE_B rises from 0.45 to 1.35 V
.subckt ts_graded A TE_B VGND VPWR Z
E1 D VGND A VGND 1
B1 D Z I = (V(D) - V(Z)) * 1m * max(0, min(1, (1.35 - V(TE_B)) / 0.9))
C1 Z VGND 1p
.ends

* 1 kohm from a copy of A that TE_B never turns off
.subckt ts_stuck A TE_B VGND VPWR Z
E1 D VGND A VGND 1
R1 D Z 1k
R2 TE_B VGND 1meg
C1 Z VGND 1p
.ends

* as ts_graded, but the conductance stops at 9% of its enabled value
.subckt ts_floor_09 A TE_B VGND VPWR Z
E1 D VGND A VGND 1
B1 D Z I = (V(D) - V(Z)) * 1m * max(0.09, min(1, (1.35 - V(TE_B)) / 0.9))
C1 Z VGND 1p
.ends

* as ts_graded, but the conductance stops at 11% of its enabled value
.subckt ts_floor_11 A TE_B VGND VPWR Z
E1 D VGND A VGND 1
B1 D Z I = (V(D) - V(Z)) * 1m * max(0.11, min(1, (1.35 - V(TE_B)) / 0.9))
C1 Z VGND 1p
.ends
