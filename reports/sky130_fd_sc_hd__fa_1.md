# sky130_fd_sc_hd__fa_1 at tt: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__fa_1 --corner tt` at commit a6efe1d on 2026-12-23, 0 transients run and 36 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 222 | 246 | 293 | 0 |
| reduced | 121 | 239 | 397 | 205 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A | 9 | 1.05e-07 | 3.715e+10 | A, A | 2.77e-06 | 3.4e-09 |
| B | 9 | 1.7e-07 | 3.715e+10 | B.t1, B.t1 | 4.3e-06 | 4.3e-09 |
| CIN | 7 | 1.02e-06 | 3.715e+10 | CIN, CIN | 2.59e-05 | 2.3e-09 |
| VGND | 10 | 2.92e-07 | 3.715e+10 | VGND, VGND | 7.46e-06 | 3.9e-09 |
| VPWR | 10 | 6.53e-07 | 3.715e+10 | VPWR, VPWR | 1.66e-05 | 1.3e-09 |
| COUT | 3 | 6.91e-09 | 3.715e+10 | COUT, COUT | 1.59e-07 | 8.6e-10 |
| SUM | 3 | 1.36e-09 | 3.309e+10 | SUM, SUM | 1.91e-08 | 1.4e-09 |
| a_76_199 | 8 | 1.06e-06 | 3.715e+10 | a_76_199.t4, a_76_199.t4 | 2.69e-05 | 3.6e-09 |
| a_382_47 | 3 | 1.96e-14 | 3.715e+10 | a_382_47.t1, a_382_47.t2 | 1.49e-08 | 3.7e-09 |
| a_738_413 | 4 | 0 | 1e+06 | a_738_413.t2, a_738_413.t2 | 0 | 5.7e-10 |
| a_995_47 | 6 | 5.92e-07 | 3.715e+10 | a_995_47.t4, a_995_47.t4 | 1.51e-05 | 4.5e-09 |
| a_382_413 | 3 | 0 | 1e+06 | a_382_413.t2, a_382_413.t2 | 0 | 3e-10 |
| a_738_47 | 4 | 7.78e-11 | 2.626e+10 | a_738_47.t0, a_738_47.t1 | 8.14e-09 | 4e-09 |

Worst 1.06e-06, median 1.05e-07 over the nets.
The nets VNB, VPB, a_208_47, a_1091_47, a_1163_47, a_208_413, a_1163_413, a_1091_413 have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A | 0.356022 | 0.356022 | 2.8e-16 |
| B | 0.332688 | 0.332688 | 1.5e-16 |
| CIN | 0.217256 | 0.217256 | 2.3e-16 |
| VGND | 0.800792 | 0.800792 | 2.5e-16 |
| VPWR | 0.645370 | 0.645370 | 0 |
| COUT | 0.090839 | 0.090839 | 0 |
| SUM | 0.095959 | 0.095959 | 0 |
| a_76_199 | 0.208009 | 0.208009 | 0 |
| a_382_47 | 0.011960 | 0.011960 | 0 |
| a_738_413 | 0.000038 | 0.000038 | 0 |
| a_995_47 | 0.100432 | 0.100432 | 0 |
| a_382_413 | 0.000064 | 0.000064 | 0 |
| a_738_47 | 0.011409 | 0.011409 | 1.4e-16 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A_COUT_positive | 2 of 2 | 0.0463 | 0.000157 | B0CIN1, 0.987985, 0.000807137 | rise_transition | 51.24 | 51.36 |
| B_COUT_positive | 2 of 2 | 0.0201 | 1.81e-05 | A1CIN0, 1.5, 0.156565 | rise_transition | 1809.57 | 1807.75 |
| CIN_COUT_positive | 2 of 2 | 0.0066 | 6.39e-05 | A0B1, 1.5, 0.156565 | rise_transition | 1808.09 | 1808.68 |
| A_SUM_positive | 2 of 2 | 0.0176 | 1.39e-05 | B0CIN0, 0.122474, 0.00882184 | fall_transition | 116.00 | 115.90 |
| A_SUM_negative | 2 of 2 | 0.0216 | 7.37e-05 | B1CIN0, 1.5, 0.0005 | rise_transition | 38.77 | 38.72 |
| B_SUM_positive | 2 of 2 | 0.0253 | 2.34e-05 | A1CIN1, 0.987985, 0.000806744 | rise_transition | 54.03 | 54.10 |
| B_SUM_negative | 2 of 2 | 0.031 | 8.38e-05 | A0CIN1, 0.987985, 0.000806744 | rise_transition | 44.71 | 44.78 |
| CIN_SUM_positive | 2 of 2 | 0.0165 | 8.71e-05 | A0B0, 0.122474, 0.00882184 | rise_transition | 125.11 | 125.22 |
| CIN_SUM_negative | 2 of 2 | 0.0123 | 0.000156 | A1B0, 1.5, 0.0005 | rise_transition | 41.23 | 41.25 |

Worst 0.0463, median 6.6e-05 of the bound over 504 entries.

## Verdict

Every net and arc is within its bound.
