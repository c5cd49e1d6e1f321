# sky130_fd_sc_hd__buf_8 at ss: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__buf_8 --corner ss` at commit fff0732 on 2026-12-23, 28 transients run and 0 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 194 | 216 | 197 | 0 |
| reduced | 94 | 466 | 541 | 444 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A | 7 | 7.26e-08 | 3.715e+10 | A, A | 1.72e-06 | 4.5e-09 |
| VGND | 12 | 1.08e-07 | 3.715e+10 | VGND, VGND | 2.78e-06 | 2.4e-09 |
| VPWR | 12 | 1.55e-07 | 3.715e+10 | VPWR, VPWR | 3.91e-06 | 2.6e-09 |
| X | 17 | 5.14e-10 | 1.473e+10 | X, X.t2 | 5.67e-08 | 2.6e-09 |
| a_27_47 | 22 | 3.55e-07 | 3.715e+10 | a_27_47.t3, a_27_47.t3 | 9.09e-06 | 2.5e-09 |

Worst 3.55e-07, median 1.08e-07 over the nets.
The nets VNB, VPB have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A | 0.221370 | 0.221370 | 0 |
| VGND | 0.644412 | 0.644412 | 0 |
| VPWR | 0.525842 | 0.525842 | 1.9e-16 |
| X | 0.031498 | 0.031498 | 0 |
| a_27_47 | 0.560452 | 0.560452 | 0 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A_X_positive | 1 of 1 | 0.0172 | 5.29e-05 | none, 5, 0.0005 | rise_transition | 99.29 | 99.38 |

Worst 0.0172, median 5.29e-05 of the bound over 28 entries.

## Verdict

Every net and arc is within its bound.
