# Reduction benchmark

Run: `.venv/bin/python benchmarks/reduction.py` at commit 28b3850 on 2026-12-23 (UTC), host with 8 cores.

The grids come from the generator of the test case reduce_grid with its fixed seed (131) and are written to build/bench/grids. Each holds two resistor meshes P and Q with random values, joined only by coupling capacitors. Each net has 4 to 8 boundary nodes, grounded and floating capacitors, nodes without capacitance and 3 resistive islands. Each grid is reduced at each order by sarn.reduce with a = 5 on every net with internal nodes, in a Python process of its own with one BLAS and OpenMP thread. The time is the wall time of network.multiport and sarn.reduce summed over the nets, and the netlist read and partition are left out. Peak is the largest resident set of the process after the reductions, and growth is its rise over the reductions.

Every model is checked against the exact admittance of its full net, which is solved with a sparse LU of G + sC at each frequency. Go and C0 are compared at 1 kHz, where the terms of Y(s) beyond s C0 move them by less than 1e-12 of their value, and are bounded by 1e-9. The port AC error is the worst over the entries and 25 log-spaced frequencies from 1 MHz to f_max, and is bounded by 0.05. f_max is the slowest rate left out divided by 2 pi a, so it differs from net to net. Each error is divided by the larger of the entry and the geometric mean of its two diagonal terms. Every check passed.

## Runs

Columns with one value per net give them in the order P, Q. The errors are the worst over the nets.

| nodes | order | states | islands | ports | Lanczos steps | seconds | peak (MB) | growth (MB) | Go error | C0 error | worst AC error | f_max (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1000 | 0 | 442, 443 | 3, 3 | 7, 8 | 14, 12 | 0.082 | 67 | 4.6 | 5.8e-15 | 6.4e-15 | 0.019 | 10.9, 5.98 |
| 1000 | 10 | 442, 443 | 3, 3 | 7, 8 | 38, 38 | 0.1 | 67 | 4.7 | 5.8e-15 | 6.4e-15 | 0.0171 | 73.6, 53.4 |
| 1000 | 20 | 442, 443 | 3, 3 | 7, 8 | 67, 59 | 0.12 | 67 | 5.1 | 5.8e-15 | 6.4e-15 | 0.0256 | 122, 108 |
| 5000 | 0 | 2242, 2245 | 3, 3 | 7, 6 | 11, 12 | 0.36 | 76 | 7.8 | 1.9e-14 | 2.4e-14 | 0.0229 | 1.26, 1.28 |
| 5000 | 10 | 2242, 2245 | 3, 3 | 7, 6 | 35, 36 | 0.354 | 78 | 9.5 | 1.9e-14 | 2.4e-14 | 0.0135 | 14.8, 14.5 |
| 5000 | 20 | 2242, 2245 | 3, 3 | 7, 6 | 59, 58 | 0.432 | 80 | 11.3 | 1.9e-14 | 2.4e-14 | 0.0121 | 30.6, 28.5 |
| 10000 | 0 | 4492, 4495 | 3, 3 | 7, 5 | 10, 10 | 0.664 | 89 | 13.7 | 1.5e-13 | 1.6e-13 | 0.0266 | 0.551, 0.427 |
| 10000 | 10 | 4492, 4495 | 3, 3 | 7, 5 | 37, 34 | 0.726 | 90 | 14.9 | 1.5e-13 | 1.6e-13 | 0.00927 | 7.36, 7.7 |
| 10000 | 20 | 4492, 4495 | 3, 3 | 7, 5 | 55, 57 | 1.12 | 95 | 19.6 | 1.5e-13 | 1.6e-13 | 0.00783 | 15.3, 15.4 |

## Time against size

The exponent is the least-squares slope of log time against log nodes over the sizes of each order.

| order | sizes | exponent |
|---|---|---|
| 0 | 1000, 5000, 10000 | 0.91 |
| 10 | 1000, 5000, 10000 | 0.85 |
| 20 | 1000, 5000, 10000 | 0.94 |
