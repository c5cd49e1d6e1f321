# sky130_fd_sc_hd__a2111oi_2 at tt: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__a2111oi_2 --corner tt` at commit 60da040 on 2026-12-22, 0 transients run and 22 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 136 | 127 | 155 | 0 |
| reduced | 90 | 172 | 257 | 148 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A1 | 5 | 3.91e-06 | 3.715e+10 | A1.t0, A1.t0 | 9.95e-05 | 1.6e-09 |
| A2 | 5 | 8.87e-07 | 3.715e+10 | A2, A2 | 2.26e-05 | 1.3e-09 |
| B1 | 5 | 1.07e-06 | 3.715e+10 | B1, B1 | 2.72e-05 | 1.3e-09 |
| C1 | 5 | 4.44e-06 | 3.715e+10 | C1.t1, C1.t1 | 0.000113 | 1.6e-09 |
| D1 | 5 | 8.1e-07 | 3.715e+10 | D1, D1 | 2.06e-05 | 1.3e-09 |
| VGND | 9 | 6.68e-07 | 3.715e+10 | VGND, VGND | 1.7e-05 | 3.3e-09 |
| VPWR | 5 | 4.56e-06 | 3.715e+10 | VPWR, VPWR | 0.000104 | 3e-09 |
| Y | 11 | 3.77e-06 | 3.715e+10 | Y, Y | 9.59e-05 | 3.6e-09 |
| a_467_297 | 6 | 3.06e-05 | 3.715e+10 | a_467_297.t0, a_467_297.t0 | 0.000777 | 2.7e-09 |
| a_28_297 | 4 | 0.000124 | 3.715e+10 | a_28_297.t1, a_28_297.t1 | 0.00308 | 3.9e-09 |

Worst 0.000124, median 3.84e-06 over the nets.
The nets VNB, VPB, a_287_297, a_923_47, a_684_47, a_115_297 have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A1 | 0.958630 | 0.958630 | 0 |
| A2 | 0.571520 | 0.571520 | 0 |
| B1 | 0.584790 | 0.584790 | 0 |
| C1 | 0.916810 | 0.916810 | 0 |
| D1 | 0.531760 | 0.531760 | 0 |
| VGND | 1.506490 | 1.506490 | 1.3e-16 |
| VPWR | 1.520880 | 1.520880 | 0 |
| Y | 1.740420 | 1.740420 | 0 |
| a_467_297 | 0.775230 | 0.775230 | 0 |
| a_28_297 | 0.681610 | 0.681610 | 0 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A1_Y_negative | 1 of 1 | 0.0203 | 0.000109 | A21B10C10D10, 0.987985, 0.000741711 | rise_transition | 267.75 | 267.47 |
| B1_Y_negative | 3 of 3 | 0.0146 | 0.000135 | A11A20C10D10, 1.5, 0.0567727 | rise_transition | 1688.24 | 1689.47 |
| C1_Y_negative | 3 of 3 | 0.0268 | 0.000249 | A10A20B10D10, 0.987985, 0.000741711 | rise_transition | 295.43 | 295.83 |
| D1_Y_negative | 3 of 3 | 0.0281 | 0.00018 | A10A21B10C10, 0.987985, 0.000741711 | cell_fall | 66.99 | 67.08 |
| A2_Y_negative | 1 of 1 | 0.0166 | 0.000227 | A11B10C10D10, 1.5, 0.0567727 | rise_transition | 1686.37 | 1684.96 |

Worst 0.0281, median 0.00017 of the bound over 308 entries.

## Verdict

Every net and arc is within its bound.
