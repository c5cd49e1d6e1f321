# sky130_fd_sc_hd__ebufn_4 at tt: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__ebufn_4 --corner tt` at commit a6efe1d on 2026-12-23, 0 transients run and 12 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 156 | 161 | 186 | 0 |
| reduced | 87 | 218 | 315 | 198 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A | 3 | 6.67e-08 | 3.715e+10 | A, A | 1.72e-06 | 1.5e-09 |
| TE_B | 7 | 9.1e-08 | 3.715e+10 | TE_B, TE_B | 2.28e-06 | 2.2e-09 |
| VGND | 7 | 2.01e-07 | 3.715e+10 | VGND, VGND | 5.1e-06 | 3.6e-09 |
| VPWR | 7 | 3.17e-07 | 3.715e+10 | VPWR, VPWR | 8.03e-06 | 3.4e-09 |
| Z | 9 | 6.68e-10 | 2.948e+10 | Z, Z.t6 | 8.51e-08 | 4.6e-09 |
| a_214_47 | 6 | 6.72e-06 | 3.715e+10 | a_214_47.t0, a_214_47.t0 | 0.000171 | 2.6e-09 |
| a_27_47 | 10 | 1.04e-06 | 3.715e+10 | a_27_47.t0, a_27_47.t0 | 2.65e-05 | 2.1e-09 |
| a_320_309 | 8 | 9.8e-09 | 2.948e+10 | a_320_309.t4, a_320_309.t4 | 1.97e-07 | 4.8e-09 |
| a_393_47 | 8 | 4.79e-09 | 2.948e+10 | a_393_47.t6, a_393_47.t2 | 1.21e-07 | 3.2e-09 |

Worst 6.72e-06, median 9.1e-08 over the nets.
The nets VNB, VPB have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A | 0.090142 | 0.090142 | 0 |
| TE_B | 0.185586 | 0.185586 | 1.3e-16 |
| VGND | 0.661673 | 0.661673 | 1.5e-16 |
| VPWR | 0.534288 | 0.534288 | 1.8e-16 |
| Z | 0.061326 | 0.061326 | 0 |
| a_214_47 | 0.255777 | 0.255777 | 0 |
| a_27_47 | 0.354730 | 0.354730 | 1.4e-16 |
| a_320_309 | 0.020314 | 0.020314 | 0 |
| a_393_47 | 0.024451 | 0.024451 | 0 |

## Three-state outputs

Capacitance at the output with its driver off, charge over swing. The full netlist's value is taken off every index value of the output's tables in the decks of both netlists.

| pin | full rise (fF) | full fall (fF) | reduced rise (fF) | reduced fall (fF) |
|---|---|---|---|---|
| Z | 7.7746 | 7.4735 | 7.7746 | 7.4735 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A_Z_positive | 1 of 1 | 0.00402 | 0.000107 | TE_B0, 1.5, 0.22736 | rise_transition | 1456.93 | 1456.64 |
| TE_B_Z_enable | 2 of 2 | 0.00558 | 2.91e-05 | A0, 0.122474, 0.0181058 | fall_transition | 48.64 | 48.62 |
| TE_B_Z_disable | 2 of 2 | 0.00056 | 0.000164 | A1, 0.122474, 0.0181058 | cell_fall | 36.03 | 36.03 |

Worst 0.00558, median 8.68e-05 of the bound over 70 entries.

## Verdict

Every net and arc is within its bound.
