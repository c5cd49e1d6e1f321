# sky130_fd_sc_hd__buf_8 at tt: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__buf_8 --corner tt` at commit 60da040+changes on 2026-12-22, 0 transients run and 2 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 194 | 216 | 192 | 0 |
| reduced | 94 | 466 | 536 | 444 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A | 7 | 8.89e-07 | 3.715e+10 | A, A | 2.27e-05 | 4.5e-09 |
| VGND | 12 | 7.65e-07 | 3.715e+10 | VGND, VGND | 1.95e-05 | 2.3e-09 |
| VPWR | 12 | 2.29e-06 | 3.715e+10 | VPWR, VPWR | 5.81e-05 | 2.7e-09 |
| X | 17 | 8.02e-06 | 3.715e+10 | X, X | 0.000204 | 2.6e-09 |
| a_27_47 | 22 | 5.36e-06 | 3.715e+10 | a_27_47.t3, a_27_47.t3 | 0.000136 | 2.5e-09 |

Worst 8.02e-06, median 2.29e-06 over the nets.
The nets VNB, VPB have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A | 0.804450 | 0.804450 | 0 |
| VGND | 1.709340 | 1.709340 | 0 |
| VPWR | 2.033050 | 2.033050 | 0 |
| X | 1.907830 | 1.907830 | 0 |
| a_27_47 | 2.172050 | 2.172050 | 0 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A_X_positive | 1 of 1 | 0.0105 | 0.00072 | none, 5, 0.0005 | cell_rise | 66.20 | 66.24 |

Worst 0.0105, median 0.00072 of the bound over 28 entries.

## Verdict

Every net and arc is within its bound.
