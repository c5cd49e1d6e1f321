* stand-in for grid_buffer of char_grids.lib with a well port that the cell does not have
* (the body is the rc of char_grids.spice)
.subckt grid_buffer A VGND VNB VPWR Y
R1 A Y 1k
C1 Y VGND 1p
.ends
