# sky130_fd_sc_hd__fa_1 at tt: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__fa_1 --corner tt` at commit 60da040+changes on 2026-12-22, 0 transients run and 36 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 222 | 246 | 231 | 0 |
| reduced | 121 | 239 | 335 | 205 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A | 9 | 8.11e-06 | 3.715e+10 | A, A | 0.000204 | 3.4e-09 |
| B | 9 | 1.08e-05 | 3.715e+10 | B.t1, B.t1 | 0.000276 | 4.4e-09 |
| CIN | 7 | 0.000101 | 3.715e+10 | CIN, CIN | 0.00255 | 2.3e-09 |
| VGND | 10 | 2.05e-06 | 3.715e+10 | VGND, VGND | 5.19e-05 | 3.9e-09 |
| VPWR | 10 | 6.98e-06 | 3.715e+10 | VPWR, VPWR | 0.000171 | 3.3e-09 |
| COUT | 3 | 1.01e-07 | 3.715e+10 | COUT, COUT | 2.57e-06 | 1e-09 |
| SUM | 3 | 1.5e-08 | 3.715e+10 | SUM, SUM | 3.64e-07 | 1.4e-09 |
| a_76_199 | 8 | 0.000112 | 3.715e+10 | a_76_199.t4, a_76_199.t4 | 0.00282 | 3.6e-09 |
| a_382_47 | 3 | 3.27e-07 | 3.715e+10 | a_382_47.t1, a_382_47.t0 | 8.2e-06 | 3.7e-09 |
| a_738_413 | 4 | 1.06e-06 | 3.715e+10 | a_738_413.t2, a_738_413.t2 | 2.71e-05 | 6.8e-10 |
| a_995_47 | 6 | 6.39e-05 | 3.715e+10 | a_995_47.t4, a_995_47.t4 | 0.00162 | 4.5e-09 |
| a_382_413 | 3 | 1.05e-06 | 3.715e+10 | a_382_413.t1, a_382_413.t1 | 2.67e-05 | 7.5e-10 |
| a_738_47 | 4 | 3.77e-07 | 3.715e+10 | a_738_47.t2, a_738_47.t2 | 9.67e-06 | 4e-09 |

Worst 0.000112, median 2.05e-06 over the nets.
The nets VNB, VPB, a_208_47, a_1091_47, a_1163_47, a_208_413, a_1163_413, a_1091_413 have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A | 3.074640 | 3.074640 | 0 |
| B | 2.665230 | 2.665230 | 0 |
| CIN | 2.166240 | 2.166240 | 0 |
| VGND | 2.116770 | 2.116770 | 0 |
| VPWR | 2.110950 | 2.110950 | 0 |
| COUT | 0.365410 | 0.365410 | 0 |
| SUM | 0.421240 | 0.421240 | 0 |
| a_76_199 | 2.141460 | 2.141460 | 0 |
| a_382_47 | 0.317170 | 0.317170 | 0 |
| a_738_413 | 0.316920 | 0.316920 | 0 |
| a_995_47 | 1.041430 | 1.041430 | 0 |
| a_382_413 | 0.346060 | 0.346060 | 0 |
| a_738_47 | 0.321160 | 0.321160 | 0 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A_COUT_positive | 2 of 2 | 0.0458 | 0.000455 | B1CIN0, 1.5, 0.0005 | rise_transition | 57.82 | 57.95 |
| B_COUT_positive | 2 of 2 | 0.0207 | 0.000792 | A1CIN0, 1.5, 0.0005 | rise_transition | 62.90 | 62.83 |
| CIN_COUT_positive | 2 of 2 | 0.0332 | 0.000937 | A1B0, 1.5, 0.0005 | rise_transition | 63.59 | 63.48 |
| A_SUM_positive | 2 of 2 | 0.025 | 0.000372 | B0CIN0, 1.5, 0.0005 | rise_transition | 57.05 | 57.12 |
| A_SUM_negative | 2 of 2 | 0.0142 | 0.000825 | B1CIN0, 1.5, 0.0005 | rise_transition | 41.69 | 41.66 |
| B_SUM_positive | 2 of 2 | 0.0218 | 0.000612 | A1CIN1, 0.987985, 0.000806744 | rise_transition | 57.06 | 57.12 |
| B_SUM_negative | 2 of 2 | 0.0205 | 0.000623 | A0CIN1, 1.5, 0.0005 | rise_transition | 46.80 | 46.75 |
| CIN_SUM_positive | 2 of 2 | 0.0189 | 0.000364 | A0B0, 1.5, 0.0005 | fall_transition | 84.78 | 84.70 |
| CIN_SUM_negative | 2 of 2 | 0.0177 | 0.000563 | A1B0, 0.987985, 0.000806744 | rise_transition | 45.63 | 45.59 |

Worst 0.0458, median 0.000577 of the bound over 504 entries.

## Verdict

Every net and arc is within its bound.
