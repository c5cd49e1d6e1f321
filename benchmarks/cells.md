# Brief cells before and after

Run: `.venv/bin/python benchmarks/cells.py --before 3fd571b` at commit 28b3850 on 2026-12-23 (UTC), host with 8 cores, one thread.

Each of the six brief cells is reduced from build/extracted by the reduction of commit 3fd571b and by that of 28b3850, at the f_max order and at orders 0, 2, 10 and 20, and the time is the best of 3 runs of the netlist read and the reduction. The Y(s) of every reduced net, stars included, is compared between the two at 25 frequencies from 1 MHz to the fastest mode that the earlier reduction found, as the largest entry difference over the largest entry, and must stay within 1e-09.

| cell | order | before (ms) | after (ms) | ratio | Y(s) difference |
|---|---|---|---|---|---|
| a2111oi_2 | fmax | 18.3 | 50.8 | 2.78 | 2.53e-18 |
| a2111oi_2 | 0 | 17.3 | 51.4 | 2.98 | 2.53e-18 |
| a2111oi_2 | 2 | 21.0 | 55.5 | 2.64 | 5.99e-15 |
| a2111oi_2 | 10 | 21.7 | 59.8 | 2.75 | 2.17e-14 |
| a2111oi_2 | 20 | 22.0 | 60.0 | 2.73 | 1.73e-13 |
| mux4_1 | fmax | 26.5 | 71.4 | 2.69 | 0.00e+00 |
| mux4_1 | 0 | 35.7 | 69.0 | 1.93 | 0.00e+00 |
| mux4_1 | 2 | 32.4 | 84.9 | 2.62 | 1.36e-13 |
| mux4_1 | 10 | 32.6 | 96.9 | 2.98 | 1.78e-13 |
| mux4_1 | 20 | 35.6 | 97.6 | 2.74 | 2.14e-13 |
| fa_1 | fmax | 26.7 | 74.6 | 2.80 | 1.20e-16 |
| fa_1 | 0 | 25.5 | 72.9 | 2.86 | 1.20e-16 |
| fa_1 | 2 | 31.3 | 86.6 | 2.77 | 1.10e-11 |
| fa_1 | 10 | 36.0 | 113.4 | 3.15 | 4.97e-13 |
| fa_1 | 20 | 40.7 | 112.8 | 2.77 | 1.49e-12 |
| ebufn_4 | fmax | 21.1 | 61.6 | 2.92 | 0.00e+00 |
| ebufn_4 | 0 | 19.4 | 71.7 | 3.69 | 0.00e+00 |
| ebufn_4 | 2 | 23.1 | 64.9 | 2.81 | 3.75e-13 |
| ebufn_4 | 10 | 28.7 | 76.4 | 2.66 | 1.97e-13 |
| ebufn_4 | 20 | 28.9 | 83.2 | 2.88 | 1.68e-12 |
| sdfxtp_1 | fmax | 31.2 | 89.0 | 2.85 | 2.58e-23 |
| sdfxtp_1 | 0 | 29.7 | 85.9 | 2.89 | 2.58e-23 |
| sdfxtp_1 | 2 | 34.2 | 110.8 | 3.24 | 1.92e-14 |
| sdfxtp_1 | 10 | 42.4 | 142.7 | 3.36 | 5.11e-14 |
| sdfxtp_1 | 20 | 47.1 | 130.4 | 2.77 | 2.05e-13 |
| buf_8 | fmax | 23.2 | 50.1 | 2.16 | 3.93e-17 |
| buf_8 | 0 | 22.9 | 47.3 | 2.07 | 3.93e-17 |
| buf_8 | 2 | 26.8 | 61.6 | 2.30 | 9.62e-12 |
| buf_8 | 10 | 45.0 | 85.0 | 1.89 | 1.14e-13 |
| buf_8 | 20 | 60.1 | 96.4 | 1.60 | 9.26e-14 |
