kit = "sky130A"
library = "sky130_fd_sc_hd"

cells = [
    "sky130_fd_sc_hd__a2111oi_2",
    "sky130_fd_sc_hd__mux4_1",
    "sky130_fd_sc_hd__fa_1",
    "sky130_fd_sc_hd__ebufn_4",
    "sky130_fd_sc_hd__sdfxtp_1",
    "sky130_fd_sc_hd__buf_8",
    "sky130_fd_sc_hd__inv_1",
]

sample = ["sky130_fd_sc_hd__buf_8"]

[corner.tt]
process = "tt"
vdd = 1.8
temp = 25
liberty = "sky130_fd_sc_hd__tt_025C_1v80.lib"

[order]
a = 5

# transients a stage may start for one cell at one corner
[transients.characterise]
sky130_fd_sc_hd__buf_8 = 400

[transients.sample]
characterise = 400

# buf_8 written, mux4_1 left out, inv_1 without a decision
[[decision]]
cell = "sky130_fd_sc_hd__buf_8"
corner = "tt"
written = true
error = "kit median 4.0% against the 10% limit"
run = "a stand-in run for the release tests"

[[decision]]
cell = "sky130_fd_sc_hd__mux4_1"
corner = "tt"
written = false
error = "kit median 20.0% against the 10% limit"
run = "a stand-in run for the release tests"
