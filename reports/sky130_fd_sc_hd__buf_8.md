# sky130_fd_sc_hd__buf_8 at tt: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__buf_8 --corner tt` at commit 3ba3489 on 2026-12-23, 14 transients run and 1 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 194 | 216 | 192 | 0 |
| reduced | 94 | 466 | 536 | 444 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A | 7 | 4.9e-07 | 3.715e+10 | A, A | 1.23e-05 | 4.5e-09 |
| VGND | 12 | 2.71e-07 | 3.715e+10 | VGND, VGND | 6.91e-06 | 2.3e-09 |
| VPWR | 12 | 5.72e-07 | 3.715e+10 | VPWR, VPWR | 1.45e-05 | 2.5e-09 |
| X | 17 | 1.09e-06 | 3.715e+10 | X, X | 2.77e-05 | 2.5e-09 |
| a_27_47 | 22 | 8.48e-06 | 3.715e+10 | a_27_47.t3, a_27_47.t3 | 0.000215 | 2.5e-09 |

Worst 8.48e-06, median 5.72e-07 over the nets.
The nets VNB, VPB have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A | 0.592521 | 0.592521 | 1.7e-16 |
| VGND | 1.017107 | 1.017107 | 0 |
| VPWR | 1.012812 | 1.012812 | 1.9e-16 |
| X | 0.702267 | 0.702267 | 0 |
| a_27_47 | 2.732404 | 2.732404 | 0 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A_X_positive | 1 of 1 | 0.00949 | 0.00035 | none, 0.01, 0.0005 | rise_transition | 18.59 | 18.61 |

Worst 0.00949, median 0.00035 of the bound over 28 entries.

## Verdict

Every net and arc is within its bound.
