* flip-flop stand-ins for cells of char_flip_flop.lib. They hold ideal elements, which the
* netlist reader refuses, so the tests build their benches without it. Each selects D while SCE
* is low and SCD while it is high, its master follows the selection while CLK is below 0.9 V, and
* its slave copies the master through 1 kohm into Q's 1 pF while CLK is above 0.9 V.

.subckt ff_switch CLK D Q SCD SCE VGND VPWR
S1 D X VGND SCE on_low
S2 SCD X SCE VGND on_high
S3 X M VGND CLK on_low
CM M VGND 1p
E1 N VGND M VGND 1
R1 N P 1k
S4 P Q CLK VGND on_high
CQ Q VGND 1p
.ends

* the slave copies the master inverted, so Q stores the other level
.subckt ff_inverted CLK D Q SCD SCE VGND VPWR
S1 D X VGND SCE on_low
S2 SCD X SCE VGND on_high
S3 X M VGND CLK on_low
CM M VGND 1p
E1 N VPWR VGND M 1
R1 N P 1k
S4 P Q CLK VGND on_high
CQ Q VGND 1p
.ends

* the slave switch never closes
.subckt ff_stuck CLK D Q SCD SCE VGND VPWR
S1 D X VGND SCE on_low
S2 SCD X SCE VGND on_high
S3 X M VGND CLK on_low
CM M VGND 1p
E1 N VGND M VGND 1
R1 N P 1k
S4 P Q VGND VPWR on_high
CQ Q VGND 1p
.ends

* the slave's copy runs from 0.342 V (19% of 1.8 V) to 1.764 V
.subckt ff_offset_19 CLK D Q SCD SCE VGND VPWR
S1 D X VGND SCE on_low
S2 SCD X SCE VGND on_high
S3 X M VGND CLK on_low
CM M VGND 1p
E1 N O M VGND 0.79
VO O VGND 0.342
R1 N P 1k
S4 P Q CLK VGND on_high
CQ Q VGND 1p
.ends

* the slave's copy runs from 0.378 V (21% of 1.8 V) to 1.8 V
.subckt ff_offset_21 CLK D Q SCD SCE VGND VPWR
S1 D X VGND SCE on_low
S2 SCD X SCE VGND on_high
S3 X M VGND CLK on_low
CM M VGND 1p
E1 N O M VGND 0.79
VO O VGND 0.378
R1 N P 1k
S4 P Q CLK VGND on_high
CQ Q VGND 1p
.ends

.model on_low sw vt=-0.9 vh=0 ron=1m roff=1e15
.model on_high sw vt=0.9 vh=0 ron=1m roff=1e15
