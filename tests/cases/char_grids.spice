* rc stand-ins for cells of char_grids.lib: 1 kohm from the input to the output, 1 pF to ground
.subckt grid_buffer A VGND VPWR Y
R1 A Y 1k
C1 Y VGND 1p
.ends

.subckt grid_bad_supply A VGND VPWR Y
R1 A Y 1k
C1 Y VGND 1p
.ends
