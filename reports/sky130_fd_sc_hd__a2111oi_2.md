# sky130_fd_sc_hd__a2111oi_2 at tt: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__a2111oi_2 --corner tt` at commit 3ba3489 on 2026-12-23, 154 transients run and 11 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 136 | 127 | 155 | 0 |
| reduced | 90 | 172 | 257 | 148 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A1 | 5 | 6.39e-07 | 3.715e+10 | A1.t0, A1.t0 | 1.63e-05 | 1.6e-09 |
| A2 | 5 | 6.07e-08 | 3.715e+10 | A2, A2 | 1.54e-06 | 1.3e-09 |
| B1 | 5 | 7.94e-08 | 3.715e+10 | B1, B1 | 2.02e-06 | 1.3e-09 |
| C1 | 5 | 3.85e-07 | 3.715e+10 | C1.t1, C1.t1 | 9.79e-06 | 1.6e-09 |
| D1 | 5 | 4.46e-08 | 3.715e+10 | D1, D1 | 1.13e-06 | 1.3e-09 |
| VGND | 9 | 1.28e-07 | 3.715e+10 | VGND, VGND | 3.17e-06 | 3.3e-09 |
| VPWR | 5 | 2.57e-06 | 3.715e+10 | VPWR, VPWR | 6.14e-05 | 3e-09 |
| Y | 11 | 1.83e-07 | 3.715e+10 | Y, Y | 4.65e-06 | 3.6e-09 |
| a_467_297 | 6 | 3.25e-05 | 3.715e+10 | a_467_297.t0, a_467_297.t0 | 0.000824 | 2.6e-09 |
| a_28_297 | 4 | 0.000132 | 3.715e+10 | a_28_297.t1, a_28_297.t1 | 0.00327 | 3.8e-09 |

Worst 0.000132, median 2.84e-07 over the nets.
The nets VNB, VPB, a_287_297, a_923_47, a_684_47, a_115_297 have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A1 | 0.387399 | 0.387399 | 0 |
| A2 | 0.148999 | 0.148999 | 0 |
| B1 | 0.159250 | 0.159250 | 0 |
| C1 | 0.269676 | 0.269676 | 0 |
| D1 | 0.124568 | 0.124568 | 0 |
| VGND | 0.650805 | 0.650805 | 0 |
| VPWR | 1.139800 | 1.139800 | 1.7e-16 |
| Y | 0.382677 | 0.382677 | 2.6e-16 |
| a_467_297 | 0.798748 | 0.798748 | 0 |
| a_28_297 | 0.702877 | 0.702877 | 0 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A1_Y_negative | 1 of 1 | 0.00815 | 9.26e-05 | A21B10C10D10, 1.5, 0.0567727 | rise_transition | 1470.72 | 1471.32 |
| B1_Y_negative | 3 of 3 | 0.00737 | 7.61e-05 | A10A20C10D10, 0.122474, 0.00532788 | rise_transition | 253.90 | 254.00 |
| C1_Y_negative | 3 of 3 | 0.0212 | 0.000197 | A10A21B10D10, 0.987985, 0.000741711 | rise_transition | 274.68 | 274.97 |
| D1_Y_negative | 3 of 3 | 0.023 | 0.000109 | A10A20B10C10, 0.122474, 0.00532788 | rise_transition | 246.77 | 247.05 |
| A2_Y_negative | 1 of 1 | 0.011 | 5.72e-05 | A11B10C10D10, 1.5, 0.0567727 | rise_transition | 1536.02 | 1536.87 |

Worst 0.023, median 9.84e-05 of the bound over 308 entries.

## Verdict

Every net and arc is within its bound.
