# sky130_fd_sc_hd__a2111oi_2 at ff: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__a2111oi_2 --corner ff` at commit fff0732+changes on 2026-12-23, 308 transients run and 0 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 136 | 127 | 187 | 0 |
| reduced | 90 | 172 | 289 | 148 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A1 | 5 | 1.59e-07 | 3.715e+10 | A1.t0, A1.t0 | 4.07e-06 | 1.6e-09 |
| A2 | 5 | 4.04e-08 | 3.715e+10 | A2, A2 | 1.02e-06 | 1.3e-09 |
| B1 | 5 | 5.17e-08 | 3.715e+10 | B1, B1 | 1.31e-06 | 1.3e-09 |
| C1 | 5 | 1.93e-07 | 3.715e+10 | C1.t1, C1.t1 | 4.88e-06 | 1.6e-09 |
| D1 | 5 | 3.44e-08 | 3.715e+10 | D1, D1 | 8.86e-07 | 1.3e-09 |
| VGND | 9 | 1.11e-07 | 3.715e+10 | VGND, VGND | 2.82e-06 | 3.3e-09 |
| VPWR | 5 | 5e-07 | 3.715e+10 | VPWR, VPWR | 1.26e-05 | 3e-09 |
| Y | 11 | 1.46e-08 | 3.715e+10 | Y, Y | 2.34e-07 | 3.6e-09 |
| a_467_297 | 6 | 2.89e-08 | 3.715e+10 | a_467_297.t0, a_467_297.t0 | 7.17e-07 | 2.7e-09 |
| a_28_297 | 4 | 1.18e-07 | 3.715e+10 | a_28_297.t1, a_28_297.t1 | 3.07e-06 | 3.7e-09 |

Worst 5e-07, median 8.15e-08 over the nets.
The nets VNB, VPB, a_287_297, a_923_47, a_684_47, a_115_297 have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A1 | 0.193918 | 0.193918 | 0 |
| A2 | 0.121465 | 0.121465 | 0 |
| B1 | 0.128357 | 0.128357 | 0 |
| C1 | 0.190235 | 0.190235 | 0 |
| D1 | 0.110207 | 0.110207 | 1.1e-16 |
| VGND | 0.614000 | 0.614000 | 1.6e-16 |
| VPWR | 0.503351 | 0.503351 | 2e-16 |
| Y | 0.085847 | 0.085847 | 0 |
| a_467_297 | 0.023513 | 0.023513 | 0 |
| a_28_297 | 0.021264 | 0.021264 | 0 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A1_Y_negative | 1 of 1 | 0.013 | 2.36e-05 | A21B10C10D10, 1.5, 0.0824074 | fall_transition | 505.37 | 505.04 |
| B1_Y_negative | 3 of 3 | 0.00465 | 9.92e-06 | A11A20C10D10, 0.01, 0.0005 | fall_transition | 19.85 | 19.86 |
| C1_Y_negative | 3 of 3 | 0.00148 | 0 | A11A20B10D10, 1.5, 0.0824074 | rise_transition | 1737.49 | 1737.36 |
| D1_Y_negative | 3 of 3 | 0.0219 | 7.59e-06 | A10A21B10C10, 0.122474, 0.00641901 | fall_transition | 39.94 | 39.99 |
| A2_Y_negative | 1 of 1 | 0.00288 | 0 | A11B10C10D10, 0.01, 0.0005 | fall_transition | 26.78 | 26.78 |

Worst 0.0219, median 5.44e-06 of the bound over 308 entries.

## Verdict

Every net and arc is within its bound.
