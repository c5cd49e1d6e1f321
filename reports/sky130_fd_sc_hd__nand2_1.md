# sky130_fd_sc_hd__nand2_1 at tt: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__nand2_1 --corner tt` at commit 60da040+changes on 2026-12-22, 0 transients run and 4 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 28 | 22 | 40 | 0 |
| reduced | 23 | 19 | 48 | 13 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A | 3 | 1.2e-06 | 3.715e+10 | A, A | 3.07e-05 | 1.5e-09 |
| B | 3 | 1.35e-06 | 3.715e+10 | B.t0, B.t0 | 3.45e-05 | 1.5e-09 |
| VPWR | 3 | 9.09e-08 | 3.715e+10 | VPWR, VPWR | 2.31e-06 | 9.1e-10 |
| Y | 4 | 1.99e-07 | 3.715e+10 | Y, Y | 5.08e-06 | 4.4e-09 |

Worst 1.35e-06, median 7.02e-07 over the nets.
The nets VGND, VNB, VPB, a_113_47 have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A | 0.341830 | 0.341830 | 0 |
| B | 0.356650 | 0.356650 | 1.4e-16 |
| VPWR | 0.639380 | 0.639380 | 0 |
| Y | 0.555290 | 0.555290 | 3.6e-16 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A_Y_negative | 1 of 1 | 0.0129 | 7.95e-05 | B1, 1.5, 0.166636 | cell_rise | 2032.50 | 2031.19 |
| B_Y_negative | 1 of 1 | 0.0129 | 0.000125 | A1, 1.5, 0.166636 | rise_transition | 1907.58 | 1906.35 |

Worst 0.0129, median 0.000111 of the bound over 56 entries.

## Verdict

Every net and arc is within its bound.
