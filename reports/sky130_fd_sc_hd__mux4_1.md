# sky130_fd_sc_hd__mux4_1 at tt: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__mux4_1 --corner tt` at commit 60da040+changes on 2026-12-22, 1792 transients run and 0 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 204 | 206 | 219 | 0 |
| reduced | 115 | 196 | 291 | 161 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A0 | 3 | 4.9e-06 | 3.715e+10 | A0, A0 | 0.000124 | 2.1e-09 |
| A1 | 3 | 2.83e-06 | 3.715e+10 | A1, A1 | 7.18e-05 | 1.9e-09 |
| A2 | 3 | 5.49e-06 | 3.715e+10 | A2, A2 | 0.000139 | 1.9e-09 |
| A3 | 3 | 7.48e-06 | 3.715e+10 | A3, A3 | 0.00019 | 2e-09 |
| S0 | 7 | 3.97e-06 | 3.715e+10 | S0.t4, S0.t4 | 0.000101 | 2.1e-09 |
| S1 | 5 | 7.33e-06 | 3.715e+10 | S1.t0, S1.t0 | 0.000187 | 2e-09 |
| VGND | 8 | 4.95e-06 | 3.715e+10 | VGND, VGND | 0.000125 | 3.6e-09 |
| VPWR | 8 | 1.61e-05 | 3.715e+10 | VPWR, VPWR | 0.000381 | 4e-09 |
| a_277_47 | 6 | 0.000619 | 3.715e+10 | a_277_47.t1, a_277_47.t1 | 0.0152 | 4.8e-09 |
| a_247_21 | 6 | 0.00025 | 3.715e+10 | a_247_21.t0, a_247_21.t0 | 0.00626 | 4e-09 |
| a_834_97 | 2 | 1.53e-05 | 3.715e+10 | a_834_97.t0, a_834_97.t0 | 0.000388 | 2.7e-09 |
| a_750_97 | 6 | 0.000281 | 3.715e+10 | a_750_97.t3, a_750_97.t3 | 0.00702 | 3.9e-09 |
| a_668_97 | 2 | 2.28e-05 | 3.715e+10 | a_668_97.t0, a_668_97.t0 | 0.000575 | 2.7e-09 |
| a_1290_413 | 4 | 0.000318 | 3.715e+10 | a_1290_413.t0, a_1290_413.t0 | 0.00792 | 4.4e-09 |
| a_1478_413 | 6 | 4.67e-05 | 3.715e+10 | a_1478_413.t4, a_1478_413.t4 | 0.00118 | 1.7e-09 |

Worst 0.000619, median 1.53e-05 over the nets.
The nets VNB, VPB, X, a_27_413, a_757_363, a_27_47, a_193_47, a_923_363, a_193_413 have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A0 | 0.553980 | 0.553980 | 0 |
| A1 | 0.477740 | 0.477740 | 0 |
| A2 | 0.522330 | 0.522330 | 0 |
| A3 | 0.535200 | 0.535200 | 0 |
| S0 | 1.454820 | 1.454820 | 0 |
| S1 | 0.921870 | 0.921870 | 2.1e-16 |
| VGND | 2.748190 | 2.748190 | 1.4e-16 |
| VPWR | 2.639510 | 2.639510 | 0 |
| a_277_47 | 2.025620 | 2.025620 | 0 |
| a_247_21 | 1.726490 | 1.726490 | 0 |
| a_834_97 | 0.368370 | 0.368370 | 0 |
| a_750_97 | 1.489030 | 1.489030 | 0 |
| a_668_97 | 0.406350 | 0.406350 | 0 |
| a_1290_413 | 1.125480 | 1.125480 | 0 |
| a_1478_413 | 0.965910 | 0.965910 | 0 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A0_X_positive | 8 of 8 | 0.0304 | 0.000814 | A10A20A31S00S10, 0.987985, 0.000809077 | rise_transition | 57.05 | 56.96 |
| S0_X_positive | 8 of 8 | 0.022 | 0.000699 | A01A10A20A31S11, 0.987985, 0.000809077 | rise_transition | 62.98 | 63.05 |
| S0_X_negative | 8 of 8 | 0.0341 | 0.000881 | A01A10A21A31S10, 1.5, 0.0005 | rise_transition | 46.65 | 46.73 |
| S1_X_positive | 8 of 8 | 0.0134 | 0.000671 | A00A10A21A31S00, 1.5, 0.0005 | rise_transition | 72.99 | 73.04 |
| S1_X_negative | 8 of 8 | 0.0203 | 0.00133 | A01A10A20A31S00, 1.5, 0.0005 | rise_transition | 44.46 | 44.50 |
| A1_X_positive | 8 of 8 | 0.0325 | 0.000752 | A01A20A31S01S10, 0.122474, 0.00897616 | fall_transition | 154.59 | 154.34 |
| A2_X_positive | 8 of 8 | 0.0224 | 0.000505 | A00A10A31S00S11, 1.5, 0.0005 | fall_transition | 116.66 | 116.53 |
| A3_X_positive | 8 of 8 | 0.0242 | 0.000543 | A01A10A21S01S11, 0.987985, 0.000809077 | rise_transition | 58.40 | 58.47 |

Worst 0.0341, median 0.000724 of the bound over 1792 entries.

## Verdict

Every net and arc is within its bound.
