# sky130_fd_sc_hd__fa_1 at tt: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__fa_1 --corner tt` at commit 3ba3489 on 2026-12-23, 252 transients run and 18 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 222 | 246 | 231 | 0 |
| reduced | 121 | 239 | 335 | 205 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A | 9 | 1.61e-06 | 3.715e+10 | A, A | 4.1e-05 | 3.4e-09 |
| B | 9 | 6.02e-07 | 3.715e+10 | B.t1, B.t1 | 1.53e-05 | 4.4e-09 |
| CIN | 7 | 1.17e-05 | 3.715e+10 | CIN, CIN | 0.000299 | 2.2e-09 |
| VGND | 10 | 1.35e-06 | 3.715e+10 | VGND, VGND | 3.44e-05 | 3.9e-09 |
| VPWR | 10 | 2.89e-06 | 3.715e+10 | VPWR, VPWR | 7.24e-05 | 1.7e-09 |
| COUT | 3 | 3.87e-08 | 3.715e+10 | COUT, COUT | 9.78e-07 | 8.6e-10 |
| SUM | 3 | 5.44e-09 | 3.715e+10 | SUM, SUM | 1.24e-07 | 1.4e-09 |
| a_76_199 | 8 | 0.000135 | 3.715e+10 | a_76_199.t4, a_76_199.t4 | 0.00338 | 3.6e-09 |
| a_382_47 | 3 | 3.5e-07 | 3.715e+10 | a_382_47.t1, a_382_47.t0 | 8.83e-06 | 3.7e-09 |
| a_738_413 | 4 | 1.06e-06 | 3.715e+10 | a_738_413.t2, a_738_413.t2 | 2.71e-05 | 6.7e-10 |
| a_995_47 | 6 | 7.68e-05 | 3.715e+10 | a_995_47.t4, a_995_47.t4 | 0.00194 | 4.6e-09 |
| a_382_413 | 3 | 1.05e-06 | 3.715e+10 | a_382_413.t1, a_382_413.t0 | 2.68e-05 | 1.3e-09 |
| a_738_47 | 4 | 4.1e-07 | 3.715e+10 | a_738_47.t2, a_738_47.t2 | 1.04e-05 | 4e-09 |

Worst 0.000135, median 1.06e-06 over the nets.
The nets VNB, VPB, a_208_47, a_1091_47, a_1163_47, a_208_413, a_1163_413, a_1091_413 have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A | 1.370254 | 1.370254 | 0 |
| B | 0.628050 | 0.628050 | 0 |
| CIN | 0.738428 | 0.738428 | 1.3e-16 |
| VGND | 1.721465 | 1.721465 | 0 |
| VPWR | 1.357059 | 1.357059 | 1.5e-16 |
| COUT | 0.225314 | 0.225314 | 0 |
| SUM | 0.244820 | 0.244820 | 2e-16 |
| a_76_199 | 2.349492 | 2.349492 | 0 |
| a_382_47 | 0.329142 | 0.329142 | 0 |
| a_738_413 | 0.316957 | 0.316957 | 0 |
| a_995_47 | 1.141856 | 1.141856 | 0 |
| a_382_413 | 0.346122 | 0.346122 | 1.4e-16 |
| a_738_47 | 0.332579 | 0.332579 | 0 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A_COUT_positive | 2 of 2 | 0.0432 | 0.000613 | B1CIN0, 0.987985, 0.000807137 | rise_transition | 50.34 | 50.45 |
| B_COUT_positive | 2 of 2 | 0.0166 | 0.000642 | A0CIN1, 1.5, 0.156565 | rise_transition | 1807.28 | 1808.78 |
| CIN_COUT_positive | 2 of 2 | 0.0283 | 0.000974 | A0B1, 1.5, 0.0005 | rise_transition | 68.57 | 68.48 |
| A_SUM_positive | 2 of 2 | 0.0235 | 0.000727 | B1CIN1, 0.987985, 0.000806744 | rise_transition | 50.62 | 50.68 |
| A_SUM_negative | 2 of 2 | 0.023 | 0.000952 | B0CIN1, 0.987985, 0.000806744 | rise_transition | 43.79 | 43.84 |
| B_SUM_positive | 2 of 2 | 0.0311 | 0.000494 | A0CIN0, 1.5, 0.0005 | rise_transition | 54.05 | 54.13 |
| B_SUM_negative | 2 of 2 | 0.0167 | 0.000751 | A1CIN0, 0.987985, 0.000806744 | rise_transition | 39.97 | 40.01 |
| CIN_SUM_positive | 2 of 2 | 0.0214 | 0.000556 | A1B1, 0.987985, 0.000806744 | rise_transition | 53.45 | 53.39 |
| CIN_SUM_negative | 2 of 2 | 0.0145 | 0.000932 | A1B0, 0.122474, 0.00882184 | fall_transition | 89.41 | 89.35 |

Worst 0.0432, median 0.000688 of the bound over 504 entries.

## Verdict

Every net and arc is within its bound.
