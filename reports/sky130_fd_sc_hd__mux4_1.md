# sky130_fd_sc_hd__mux4_1 at tt: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__mux4_1 --corner tt` at commit a6efe1d on 2026-12-23, 0 transients run and 128 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 204 | 206 | 341 | 0 |
| reduced | 115 | 196 | 413 | 161 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A0 | 3 | 7.59e-08 | 3.715e+10 | A0, A0 | 1.94e-06 | 2.1e-09 |
| A1 | 3 | 2.5e-07 | 3.715e+10 | A1, A1 | 6.41e-06 | 2.1e-09 |
| A2 | 3 | 1.27e-07 | 3.715e+10 | A2, A2 | 3.2e-06 | 2e-09 |
| A3 | 3 | 1.9e-07 | 3.715e+10 | A3, A3 | 4.89e-06 | 2e-09 |
| S0 | 7 | 2.51e-07 | 3.715e+10 | S0.t4, S0.t4 | 6.37e-06 | 2.1e-09 |
| S1 | 5 | 5.56e-07 | 3.715e+10 | S1.t0, S1.t0 | 1.42e-05 | 2e-09 |
| VGND | 8 | 7.45e-07 | 3.715e+10 | VGND, VGND | 1.89e-05 | 3.5e-09 |
| VPWR | 8 | 1.64e-06 | 3.715e+10 | VPWR, VPWR | 4.14e-05 | 3.3e-09 |
| a_277_47 | 6 | 7.21e-07 | 3.715e+10 | a_277_47.t3, a_277_47.t3 | 1.84e-05 | 4.8e-09 |
| a_247_21 | 6 | 6.15e-06 | 3.715e+10 | a_247_21.t0, a_247_21.t0 | 0.000157 | 4e-09 |
| a_834_97 | 2 | 6.55e-08 | 3.715e+10 | a_834_97.t0, a_834_97.t0 | 1.59e-06 | 2.7e-09 |
| a_750_97 | 6 | 1.64e-07 | 3.715e+10 | a_750_97.t2, a_750_97.t2 | 4.19e-06 | 4e-09 |
| a_668_97 | 2 | 4.42e-08 | 3.715e+10 | a_668_97.t0, a_668_97.t0 | 1.16e-06 | 2.7e-09 |
| a_1290_413 | 4 | 7.8e-06 | 3.715e+10 | a_1290_413.t0, a_1290_413.t0 | 0.000199 | 4.3e-09 |
| a_1478_413 | 6 | 8.16e-07 | 3.715e+10 | a_1478_413.t4, a_1478_413.t4 | 2.08e-05 | 1.7e-09 |

Worst 7.8e-06, median 2.51e-07 over the nets.
The nets VNB, VPB, X, a_27_413, a_757_363, a_27_47, a_193_47, a_923_363, a_193_413 have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A0 | 0.069084 | 0.069084 | 1.8e-16 |
| A1 | 0.142374 | 0.142374 | 0 |
| A2 | 0.079019 | 0.079019 | 0 |
| A3 | 0.085753 | 0.085753 | 0 |
| S0 | 0.365372 | 0.365372 | 1.3e-16 |
| S1 | 0.253987 | 0.253987 | 1.9e-16 |
| VGND | 1.065670 | 1.065670 | 0 |
| VPWR | 0.841148 | 0.841148 | 0 |
| a_277_47 | 0.069125 | 0.069125 | 0 |
| a_247_21 | 0.270800 | 0.270800 | 1.8e-16 |
| a_834_97 | 0.023520 | 0.023520 | 0 |
| a_750_97 | 0.035992 | 0.035992 | 0 |
| a_668_97 | 0.018182 | 0.018182 | 0 |
| a_1290_413 | 0.176361 | 0.176361 | 0 |
| a_1478_413 | 0.127751 | 0.127751 | 0 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A0_X_positive | 8 of 8 | 0.0169 | 1.69e-05 | A11A21A30S00S10, 0.122474, 0.00897616 | fall_transition | 146.02 | 145.89 |
| S0_X_positive | 8 of 8 | 0.0222 | 3.92e-05 | A00A11A20A30S10, 0.122474, 0.00897616 | fall_transition | 147.26 | 147.09 |
| S0_X_negative | 8 of 8 | 0.0193 | 5.69e-05 | A01A11A21A30S11, 0.987985, 0.000809077 | rise_transition | 47.04 | 47.00 |
| S1_X_positive | 8 of 8 | 0.0114 | 8.17e-05 | A00A11A21A31S00, 0.122474, 0.00897616 | rise_transition | 141.29 | 141.37 |
| S1_X_negative | 8 of 8 | 0.0135 | 3.96e-05 | A01A11A20A31S00, 0.987985, 0.000809077 | rise_transition | 44.32 | 44.35 |
| A1_X_positive | 8 of 8 | 0.0168 | 1.92e-05 | A01A20A31S01S10, 0.987985, 0.000809077 | rise_transition | 53.72 | 53.67 |
| A2_X_positive | 8 of 8 | 0.017 | 1.36e-05 | A00A10A31S00S11, 1.5, 0.0005 | rise_transition | 56.80 | 56.75 |
| A3_X_positive | 8 of 8 | 0.0125 | 1.45e-05 | A01A11A20S01S11, 0.122474, 0.00897616 | rise_transition | 142.14 | 142.06 |

Worst 0.0222, median 3.01e-05 of the bound over 1792 entries.

## Verdict

Every net and arc is within its bound.
