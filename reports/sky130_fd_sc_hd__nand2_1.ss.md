# sky130_fd_sc_hd__nand2_1 at ss: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__nand2_1 --corner ss` at commit fff0732 on 2026-12-23, 56 transients run and 0 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 28 | 22 | 41 | 0 |
| reduced | 23 | 19 | 49 | 13 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A | 3 | 1.24e-07 | 3.715e+10 | A, A | 3.18e-06 | 1.5e-09 |
| B | 3 | 1.35e-07 | 3.715e+10 | B, B.t0 | 3.44e-06 | 1.5e-09 |
| VPWR | 3 | 1.28e-08 | 3.715e+10 | VPWR, VPWR | 3.27e-07 | 9.1e-10 |
| Y | 4 | 5.05e-14 | 3.715e+10 | Y.t0, Y.t0 | 5.44e-08 | 4.4e-09 |

Worst 1.35e-07, median 6.83e-08 over the nets.
The nets VGND, VNB, VPB, a_113_47 have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A | 0.109954 | 0.109954 | 1.1e-16 |
| B | 0.112665 | 0.112665 | 0 |
| VPWR | 0.240213 | 0.240213 | 2.1e-16 |
| Y | 0.055661 | 0.055661 | 0 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A_Y_negative | 1 of 1 | 0.0125 | 7.13e-05 | B1, 0.223607, 0.0117027 | cell_rise | 336.28 | 336.49 |
| B_Y_negative | 1 of 1 | 0.0248 | 1.46e-05 | A1, 2.9789, 0.000845648 | fall_transition | 259.44 | 259.76 |

Worst 0.0248, median 2.65e-05 of the bound over 56 entries.

## Verdict

Every net and arc is within its bound.
