# sky130_fd_sc_hd__mux4_1 at tt: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__mux4_1 --corner tt` at commit 3ba3489 on 2026-12-23, 0 transients run and 128 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 204 | 206 | 219 | 0 |
| reduced | 115 | 196 | 291 | 161 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A0 | 3 | 1.39e-06 | 3.715e+10 | A0, A0 | 3.54e-05 | 2e-09 |
| A1 | 3 | 6.41e-07 | 3.715e+10 | A1, A1 | 1.63e-05 | 2.1e-09 |
| A2 | 3 | 7.51e-07 | 3.715e+10 | A2, A2 | 1.91e-05 | 2e-09 |
| A3 | 3 | 2.04e-06 | 3.715e+10 | A3, A3 | 5.2e-05 | 1.9e-09 |
| S0 | 7 | 1.88e-06 | 3.715e+10 | S0.t4, S0.t4 | 4.78e-05 | 2.1e-09 |
| S1 | 5 | 2.66e-06 | 3.715e+10 | S1.t0, S1.t0 | 6.77e-05 | 2e-09 |
| VGND | 8 | 3.91e-06 | 3.715e+10 | VGND, VGND | 9.88e-05 | 3.5e-09 |
| VPWR | 8 | 1.02e-05 | 3.715e+10 | VPWR, VPWR | 0.000247 | 3.8e-09 |
| a_277_47 | 6 | 0.000662 | 3.715e+10 | a_277_47.t3, a_277_47.t3 | 0.0162 | 4.9e-09 |
| a_247_21 | 6 | 0.000334 | 3.715e+10 | a_247_21.t0, a_247_21.t0 | 0.00833 | 3.9e-09 |
| a_834_97 | 2 | 1.73e-05 | 3.715e+10 | a_834_97.t0, a_834_97.t0 | 0.000439 | 2.7e-09 |
| a_750_97 | 6 | 0.000295 | 3.715e+10 | a_750_97.t2, a_750_97.t2 | 0.00736 | 4e-09 |
| a_668_97 | 2 | 2.48e-05 | 3.715e+10 | a_668_97.t0, a_668_97.t0 | 0.000627 | 2.8e-09 |
| a_1290_413 | 4 | 0.000425 | 3.715e+10 | a_1290_413.t0, a_1290_413.t0 | 0.0105 | 4.3e-09 |
| a_1478_413 | 6 | 5.98e-05 | 3.715e+10 | a_1478_413.t4, a_1478_413.t4 | 0.00152 | 1.7e-09 |

Worst 0.000662, median 1.02e-05 over the nets.
The nets VNB, VPB, X, a_27_413, a_757_363, a_27_47, a_193_47, a_923_363, a_193_413 have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A0 | 0.295330 | 0.295330 | 0 |
| A1 | 0.227435 | 0.227435 | 2.2e-16 |
| A2 | 0.193060 | 0.193060 | 0 |
| A3 | 0.279755 | 0.279755 | 0 |
| S0 | 1.000352 | 1.000352 | 0 |
| S1 | 0.555423 | 0.555423 | 0 |
| VGND | 2.442655 | 2.442655 | 0 |
| VPWR | 2.097640 | 2.097640 | 1.9e-16 |
| a_277_47 | 2.094740 | 2.094740 | 0 |
| a_247_21 | 1.997303 | 1.997303 | 0 |
| a_834_97 | 0.391893 | 0.391893 | 0 |
| a_750_97 | 1.525013 | 1.525013 | 0 |
| a_668_97 | 0.424525 | 0.424525 | 0 |
| a_1290_413 | 1.301840 | 1.301840 | 1.5e-16 |
| a_1478_413 | 1.093640 | 1.093640 | 0 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A0_X_positive | 8 of 8 | 0.0313 | 0.00087 | A10A21A31S00S10, 0.987985, 0.000809077 | rise_transition | 52.17 | 52.25 |
| S0_X_positive | 8 of 8 | 0.0295 | 0.000638 | A00A11A20A31S11, 0.987985, 0.000809077 | rise_transition | 59.03 | 58.95 |
| S0_X_negative | 8 of 8 | 0.0258 | 0.000977 | A01A10A20A30S10, 1.5, 0.0005 | rise_transition | 41.31 | 41.25 |
| S1_X_positive | 8 of 8 | 0.0102 | 0.000495 | A00A11A21A30S00, 1.5, 0.161143 | rise_transition | 1993.23 | 1994.25 |
| S1_X_negative | 8 of 8 | 0.0221 | 0.00172 | A01A10A20A30S00, 1.5, 0.0005 | rise_transition | 39.83 | 39.78 |
| A1_X_positive | 8 of 8 | 0.0296 | 0.000877 | A01A20A31S01S10, 0.987985, 0.000809077 | rise_transition | 53.06 | 53.14 |
| A2_X_positive | 8 of 8 | 0.0376 | 0.000559 | A00A10A30S00S11, 0.987985, 0.000809077 | rise_transition | 53.69 | 53.59 |
| A3_X_positive | 8 of 8 | 0.0288 | 0.000701 | A00A11A20S01S11, 0.987985, 0.000809077 | rise_transition | 53.76 | 53.69 |

Worst 0.0376, median 0.000787 of the bound over 1792 entries.

## Verdict

Every net and arc is within its bound.
