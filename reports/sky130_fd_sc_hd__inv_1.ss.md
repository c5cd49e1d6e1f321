# sky130_fd_sc_hd__inv_1 at ss: reduced against full

Run: `edrom compare --cells sky130_fd_sc_hd__inv_1 --corner ss` at commit fff0732 on 2026-12-23, 28 transients run and 0 decks from the cache.

| netlist | nodes | resistors | capacitors | negative elements |
|---|---|---|---|---|
| full | 16 | 11 | 24 | 0 |
| reduced | 14 | 9 | 26 | 4 |

The transient times of both netlists on one deck are measured by the benchmark in benchmarks/transient.md.

## Port AC

Each entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms, and is bounded by 5% up to f_max. The full network's ngspice run agrees with its numpy admittance as the last column gives.

| net | ports | worst to f_max | at (Hz) | entry | worst to a f_max | ngspice against numpy |
|---|---|---|---|---|---|---|
| A | 3 | 1.36e-07 | 3.715e+10 | A, A | 3.49e-06 | 1.5e-09 |
| Y | 3 | 0 | 1e+06 | Y, Y | 5.57e-08 | 4.3e-09 |

Worst 1.36e-07, median 6.82e-08 over the nets.
The nets VGND, VNB, VPB, VPWR have no internal node, are copied unchanged and are not compared.

## Total capacitance

| net | full (fF) | reduced (fF) | relative difference |
|---|---|---|---|
| A | 0.133005 | 0.133005 | 0 |
| Y | 0.096099 | 0.096099 | 0 |

## Arcs

Delay and slew of every kept side state at the grid corners, the centre and two points off the grid, as a share of the bound (the larger of 5% and 2 ps).

| arc | states kept | worst | median | at state, slew (ns), load (pF) | quantity | full (ps) | reduced (ps) |
|---|---|---|---|---|---|---|---|
| A_Y_negative | 1 of 1 | 0.00472 | 1.19e-05 | none, 5, 0.325785 | rise_transition | 6226.11 | 6227.58 |

Worst 0.00472, median 1.19e-05 of the bound over 28 entries.

## Verdict

Every net and arc is within its bound.
