# sky130_fd_sc_hd__sdfxtp_1 at tt: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__sdfxtp_1 --corner tt` at commit e906eb8 on 2026-12-23, 8384 transients run and 0 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 256 | 267 | 343 | 0 |
| reduced | 137 | 296 | 480 | 256 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| CLK | 3 | 2.63e-07 | 3.715e+10 | CLK, CLK | 6.63e-06 | 1.9e-09 |
| D | 3 | 9.68e-08 | 3.715e+10 | D, D | 2.47e-06 | 2e-09 |
| SCD | 3 | 1.13e-07 | 3.715e+10 | SCD, SCD | 2.85e-06 | 1.7e-09 |
| SCE | 5 | 5.3e-07 | 3.715e+10 | SCE, SCE | 1.35e-05 | 1.9e-09 |
| VGND | 11 | 5.55e-07 | 3.715e+10 | VGND, VGND | 1.41e-05 | 4.3e-09 |
| VPWR | 11 | 9.66e-07 | 3.715e+10 | VPWR, VPWR | 2.46e-05 | 4.4e-09 |
| Q | 3 | 3.57e-08 | 3.715e+10 | Q.t0, Q.t0 | 8.6e-07 | 4.1e-09 |
| a_299_47 | 4 | 1.1e-06 | 3.715e+10 | a_299_47.t0, a_299_47.t0 | 2.81e-05 | 3.9e-09 |
| a_556_369 | 6 | 1.56e-07 | 3.715e+10 | a_556_369.t2, a_556_369.t2 | 4.01e-06 | 4.6e-09 |
| a_933_413 | 6 | 4.86e-07 | 3.715e+10 | a_933_413.t5, a_933_413.t5 | 1.23e-05 | 1.8e-09 |
| a_193_47 | 6 | 1.03e-06 | 3.715e+10 | a_193_47.t1, a_193_47.t1 | 2.62e-05 | 2.5e-09 |
| a_1092_183 | 6 | 7.24e-07 | 3.715e+10 | a_1092_183.t4, a_1092_183.t4 | 1.84e-05 | 4.8e-09 |
| a_1349_413 | 6 | 6.87e-07 | 3.715e+10 | a_1349_413.t4, a_1349_413.t4 | 1.75e-05 | 1.6e-09 |
| a_1520_315 | 6 | 1.17e-06 | 3.715e+10 | a_1520_315.t0, a_1520_315.t0 | 2.98e-05 | 2.4e-09 |
| a_27_47 | 8 | 2.72e-06 | 3.715e+10 | a_27_47.t6, a_27_47.t6 | 6.92e-05 | 2.9e-09 |

Worst 2.72e-06, median 5.55e-07 over the nets.
The nets VNB, VPB, a_640_369, a_467_369, a_1030_47, a_1026_413, a_657_47, a_1433_413, a_1478_47, a_483_47 have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| CLK | 0.162185 | 0.162185 | 1.5e-16 |
| D | 0.067764 | 0.067764 | 0 |
| SCD | 0.090689 | 0.090689 | 0 |
| SCE | 0.172178 | 0.172178 | 0 |
| VGND | 1.052980 | 1.052980 | 1.9e-16 |
| VPWR | 0.832650 | 0.832650 | 1.2e-16 |
| Q | 0.086836 | 0.086836 | 0 |
| a_299_47 | 0.099784 | 0.099784 | 0 |
| a_556_369 | 0.034027 | 0.034027 | 0 |
| a_933_413 | 0.099488 | 0.099488 | 1.2e-16 |
| a_193_47 | 0.210856 | 0.210856 | 0 |
| a_1092_183 | 0.112133 | 0.112133 | 2.2e-16 |
| a_1349_413 | 0.121930 | 0.121930 | 0 |
| a_1520_315 | 0.187352 | 0.187352 | 1.3e-16 |
| a_27_47 | 0.378423 | 0.378423 | 0 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| CLK_Q_rising | 8 of 8 | 0.0121 | 9.29e-05 | D1SCD1SCE1, 1.5, 0.162974 | rise_transition | 1763.92 | 1764.99 |
| D_setup_rising | 4 of 4 | 0 | 0 | SCD0SCE0, 0.01, 0.01 | rise_constraint | 136.96 | 136.96 |
| SCE_setup_rising | 4 of 4 | 0 | 0 | D0SCD1, 0.01, 0.01 | rise_constraint | 149.78 | 149.78 |
| SCD_setup_rising | 4 of 4 | 0 | 0 | D0SCE1, 0.01, 0.01 | rise_constraint | 165.89 | 165.89 |
| D_hold_rising | 4 of 4 | 0 | 0 | SCD0SCE0, 0.01, 0.01 | rise_constraint | -74.71 | -74.71 |
| SCE_hold_rising | 4 of 4 | 0 | 0 | D0SCD1, 0.01, 0.01 | rise_constraint | -84.59 | -84.59 |
| SCD_hold_rising | 4 of 4 | 0.0183 | 0 | D1SCE1, 0.0707107, 0.866025 | fall_constraint | -401.73 | -402.10 |
| CLK_min_pulse_width | 4 of 4 | 0 | 0 | D1SCD0SCE0, 0.01, 0 | rise_constraint | 152.91 | 152.91 |

A setup, hold or pulse width entry is found by bisection on both netlists, and its point is the clock slew and the data slew (ns), or the clock slew alone for a pulse width.

Worst 0.0183, median 0 of the bound over 300 entries.

## Verdict

Every net and arc is within its bound.
