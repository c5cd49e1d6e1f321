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

# a corner the kit has no Liberty of
[corner.nokit]
process = "ss"
vdd = 1.6
temp = -40
liberty = "sky130_fd_sc_hd__nokit_n40C_1v60.lib"

[order]
a = 5

# transients a stage may start for one cell at one corner
[transients.characterise]
sky130_fd_sc_hd__buf_8 = 400

[transients.sample]
characterise = 400
