kit = "sky130A"
library = "sky130_fd_sc_hd"

cells = [
    "sky130_fd_sc_hd__a2111oi_2",
    "sky130_fd_sc_hd__mux4_1",
    "sky130_fd_sc_hd__fa_1",
    "sky130_fd_sc_hd__ebufn_4",
    "sky130_fd_sc_hd__sdfxtp_1",
    "sky130_fd_sc_hd__buf_8",
]

sample = ["sky130_fd_sc_hd__buf_8"]

[corner.tt]
process = "tt"
vdd = 1.8
temp = 25
liberty = "sky130_fd_sc_hd__tt_025C_1v80.lib"

[corner.ss]
process = "ss"
vdd = 1.6
temp = -40
liberty = "sky130_fd_sc_hd__ss_n40C_1v60.lib"

[order]
a = 5

# transients a stage may start for one cell at one corner
[transients.characterise]
sky130_fd_sc_hd__buf_8 = 400

[transients.sample]
characterise = 400

# a cell is written only while its kit median and every comparison bound hold
[[decision]]
cell = "sky130_fd_sc_hd__buf_8"
corner = "tt"
written = true
error = "kit median 3.5% against the 10% limit, every arcs item within bound"
run = "a run at tt"

[[decision]]
cell = "sky130_fd_sc_hd__buf_8"
corner = "ss"
written = false
error = "kit median 12.5% against the 10% limit at ss, every arcs item within bound"
run = "a run at ss"
