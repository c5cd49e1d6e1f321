# sky130_fd_sc_hd__nand2_1 at tt: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__nand2_1 --corner tt` at commit 3ba3489 on 2026-12-23, 0 transients run and 4 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 28 | 22 | 40 | 0 |
| reduced | 23 | 19 | 48 | 13 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A | 3 | 1.24e-07 | 3.715e+10 | A, A | 3.18e-06 | 1.5e-09 |
| B | 3 | 1.35e-07 | 3.715e+10 | B, B.t0 | 3.44e-06 | 1.5e-09 |
| VPWR | 3 | 1.28e-08 | 3.715e+10 | VPWR, VPWR | 3.28e-07 | 9.1e-10 |
| Y | 4 | 9.06e-09 | 3.715e+10 | Y, Y | 7.25e-08 | 4.4e-09 |

Worst 1.35e-07, median 6.83e-08 over the nets.
The nets VGND, VNB, VPB, a_113_47 have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A | 0.109954 | 0.109954 | 1.1e-16 |
| B | 0.112665 | 0.112665 | 0 |
| VPWR | 0.240391 | 0.240391 | 0 |
| Y | 0.065036 | 0.065036 | 0 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A_Y_negative | 1 of 1 | 0.015 | 7.32e-05 | B1, 0.122474, 0.00912787 | rise_transition | 115.51 | 115.42 |
| B_Y_negative | 1 of 1 | 0.00842 | 0.000154 | A1, 1.5, 0.166636 | fall_transition | 1210.87 | 1211.38 |

Worst 0.015, median 0.000113 of the bound over 56 entries.

## Verdict

Every net and arc is within its bound.
