# Findings

Run: `edrom study findings --cells sky130_fd_sc_hd__a2111oi_2 sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 --corner tt --report build/signoff/edrom_release` at commit e906eb8 on 2026-12-23, from the order study `edrom study order --cells sky130_fd_sc_hd__a2111oi_2 sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 --arcs sky130_fd_sc_hd__a2111oi_2 sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 --corner tt` at commit e906eb8 on 2026-12-23, 8416 transients run and 890 decks from the cache.

| cell | f_max order | order needed | kit median | outlier |
|---|---|---|---|---|
| sky130_fd_sc_hd__a2111oi_2 | 0 | 0 | 4.58% | no |
| sky130_fd_sc_hd__mux4_1 | 0 | 0 | not written | no |
| sky130_fd_sc_hd__fa_1 | 0 | 0 | not written | no |
| sky130_fd_sc_hd__ebufn_4 | 0 | 0 | not written | no |
| sky130_fd_sc_hd__sdfxtp_1 | 0 | 0 | 7.46% | no |
| sky130_fd_sc_hd__buf_8 | 0 | 0 | 3.46% | no |
| sky130_fd_sc_hd__inv_1 | 0 | 0 | 9.17% | no |
| sky130_fd_sc_hd__nand2_1 | 0 | 0 | 7.50% | no |

## Regression

A HuberRegressor (epsilon 1.35, alpha 0.0001) fitted to log10 of each cell's worst port AC error against order, pooled over 8 cells and 56 points, 11 of them clipped at their rounding floor. A cell is an outlier when its median residual lies more than 3 scaled median absolute deviations from the pool, or when its error does not fall with order.

| term | coefficient |
|---|---|
| intercept | -98 |
| order | -0.1338 |
| nets | -0.4041 |
| log10 resistance | 15.89 |
| log10 slowest time constant | -2.084 |

## Cells

### sky130_fd_sc_hd__a2111oi_2

f_max 3.75e+10 Hz, f_max order 0, order needed 0, kit median 4.58%.

| order | 0 | 1 | 2 | 3 | 4 | 6 | 8 | fmax |
|---|---|---|---|---|---|---|---|---|
| port AC to the fastest mode | 1 | 0.679 | 0.679 | 0.679 | 0.473 | 0.393 | 0.064 | 1 |
| port AC to f_max | 4.39e-07 | 6.69e-08 | 6.01e-08 | 9.05e-09 | 8.49e-09 | 7.67e-09 | 2.48e-10 | 4.39e-07 |
| least break frequency (Hz) | 2.19e+13 | 3.37e+13 | 2e+14 | 3.16e+14 | 5.62e+14 | 8.91e+14 | 6.31e+16 | 2.19e+13 |
| nodes, R, C | 90, 172, 289 | 100, 220, 293 | 110, 285, 291 | 117, 340, 268 | 121, 350, 257 | 125, 386, 261 | 129, 421, 246 | 90, 172, 289 |
| negative elements | 148 | 144 | 164 | 172 | 172 | 186 | 189 | 148 |
| nets that grew | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 10 |
| worst arc (share of bound) | 0.00581 | 0.00863 | 0.00788 | 0.00935 | 0.0095 | 0.00998 | 0.0101 | 0.00581 |

The extracted netlist has 136 nodes, 127 resistors and 187 capacitors. At the f_max order the nets A1, A2, B1, C1, D1, VGND, VPWR, Y, a_467_297, a_28_297 grew.
Transient CPU time of one deck: full 0.146 s, reduced at the f_max order 0.117 s (0.80 of full), plain 0.0782 s (0.53).
Every arc of the comparison at the f_max order meets its bound.
Not an outlier (median residual +0.293, 0.60 scaled deviations from the pool).

### sky130_fd_sc_hd__mux4_1

f_max 3.75e+10 Hz, f_max order 0, order needed 0, not in the written library, so no kit median.

| order | 0 | 1 | 2 | 3 | 4 | 6 | 8 | fmax |
|---|---|---|---|---|---|---|---|---|
| port AC to the fastest mode | 9.04 | 3.14 | 3.1 | 0.522 | 0.461 | 0.277 | 0.125 | 9.04 |
| port AC to f_max | 6.33e-06 | 2.69e-07 | 1.18e-07 | 3.03e-08 | 1.64e-08 | 9.01e-09 | 3.72e-09 | 6.33e-06 |
| least break frequency (Hz) | 3.26e+12 | 1.78e+13 | 2.82e+13 | 5.96e+13 | 4.87e+14 | 6.87e+14 | 7.02e+15 | 3.26e+12 |
| nodes, R, C | 115, 196, 413 | 130, 262, 420 | 141, 322, 411 | 148, 368, 418 | 155, 406, 368 | 159, 438, 372 | 163, 470, 376 | 115, 196, 413 |
| negative elements | 161 | 157 | 173 | 190 | 184 | 201 | 211 | 161 |
| nets that grew | 9 | 11 | 11 | 13 | 13 | 13 | 13 | 9 |
| worst arc (share of bound) | 0.017 | 0.0177 | 0.0177 | 0.0177 | 0.0177 | 0.0177 | 0.0177 | 0.017 |

The extracted netlist has 204 nodes, 206 resistors and 341 capacitors. At the f_max order the nets A2, A3, S0, S1, a_277_47, a_247_21, a_750_97, a_1290_413, a_1478_413 grew.
Transient CPU time of one deck: full 0.179 s, reduced at the f_max order 0.237 s (1.32 of full), plain 0.0617 s (0.34).
Every arc of the comparison at the f_max order meets its bound.
Not an outlier (median residual -0.565, 0.65 scaled deviations from the pool).

### sky130_fd_sc_hd__fa_1

f_max 3.75e+10 Hz, f_max order 0, order needed 0, not in the written library, so no kit median.

| order | 0 | 1 | 2 | 3 | 4 | 6 | 8 | fmax |
|---|---|---|---|---|---|---|---|---|
| port AC to the fastest mode | 2.53 | 2.45 | 2.37 | 2.3 | 2.23 | 1.95 | 1.71 | 2.53 |
| port AC to f_max | 9.5e-07 | 2.13e-07 | 6.46e-08 | 6.33e-08 | 1.54e-08 | 1.26e-08 | 4.23e-09 | 9.5e-07 |
| least break frequency (Hz) | 9.74e+12 | 2.18e+13 | 3.72e+13 | 3.76e+13 | 1.97e+14 | 5.47e+14 | 1.54e+15 | 9.74e+12 |
| nodes, R, C | 121, 239, 397 | 134, 304, 403 | 145, 363, 399 | 153, 411, 407 | 161, 468, 399 | 172, 580, 367 | 180, 631, 370 | 121, 239, 397 |
| negative elements | 205 | 212 | 219 | 234 | 254 | 282 | 311 | 205 |
| nets that grew | 9 | 9 | 10 | 10 | 10 | 11 | 11 | 9 |
| worst arc (share of bound) | 0.0249 | 0.0251 | 0.027 | 0.00933 | 0.014 | 0.0175 | 0.0172 | 0.0249 |

The extracted netlist has 222 nodes, 246 resistors and 293 capacitors. At the f_max order the nets CIN, VGND, VPWR, a_76_199, a_382_47, a_738_413, a_995_47, a_382_413, a_738_47 grew.
Transient CPU time of one deck: full 0.245 s, reduced at the f_max order 0.265 s (1.08 of full), plain 0.0903 s (0.37).
Every arc of the comparison at the f_max order meets its bound.
Not an outlier (median residual +0.358, 0.70 scaled deviations from the pool).

### sky130_fd_sc_hd__ebufn_4

f_max 3.75e+10 Hz, f_max order 0, order needed 0, not in the written library, so no kit median.

| order | 0 | 1 | 2 | 3 | 4 | 6 | 8 | fmax |
|---|---|---|---|---|---|---|---|---|
| port AC to the fastest mode | 5.01 | 2.51 | 2.51 | 0.572 | 0.493 | 0.112 | 0.112 | 5.01 |
| port AC to f_max | 5.83e-06 | 2.82e-07 | 1.5e-07 | 4.17e-08 | 4e-08 | 2.37e-09 | 9.41e-10 | 5.83e-06 |
| least break frequency (Hz) | 3.84e+12 | 2.41e+13 | 6.04e+13 | 3.49e+14 | 3.92e+14 | 8.74e+15 | 2.69e+16 | 3.84e+12 |
| nodes, R, C | 87, 218, 315 | 96, 279, 324 | 105, 344, 330 | 113, 407, 338 | 121, 473, 331 | 134, 546, 254 | 142, 598, 259 | 87, 218, 315 |
| negative elements | 198 | 204 | 240 | 251 | 266 | 241 | 254 | 198 |
| nets that grew | 8 | 9 | 9 | 9 | 9 | 9 | 9 | 8 |
| worst arc (share of bound) | 0.00402 | 0.00362 | 0.00418 | 0.00268 | 0.0019 | 0.00228 | 0.00872 | 0.00402 |

The extracted netlist has 156 nodes, 161 resistors and 186 capacitors. At the f_max order the nets TE_B, VGND, VPWR, Z, a_214_47, a_27_47, a_320_309, a_393_47 grew.
Transient CPU time of one deck: full 0.127 s, reduced at the f_max order 0.148 s (1.16 of full), plain 0.0669 s (0.53).
Every arc of the comparison at the f_max order meets its bound.
Not an outlier (median residual +0.916, 1.52 scaled deviations from the pool).

### sky130_fd_sc_hd__sdfxtp_1

f_max 3.75e+10 Hz, f_max order 0, order needed 0, kit median 7.46%.

| order | 0 | 1 | 2 | 3 | 4 | 6 | 8 | fmax |
|---|---|---|---|---|---|---|---|---|
| port AC to the fastest mode | 2.7 | 2.07 | 0.844 | 0.703 | 0.543 | 0.463 | 0.44 | 2.7 |
| port AC to f_max | 2.21e-06 | 3.58e-07 | 1.4e-07 | 4.17e-08 | 2.7e-08 | 2.34e-08 | 3.79e-09 | 2.21e-06 |
| least break frequency (Hz) | 5.78e+12 | 1.92e+13 | 2.56e+13 | 5.71e+13 | 3.43e+14 | 5.4e+14 | 5.4e+14 | 5.78e+12 |
| nodes, R, C | 137, 296, 480 | 152, 379, 486 | 164, 457, 492 | 175, 540, 493 | 185, 609, 425 | 191, 642, 403 | 195, 686, 407 | 137, 296, 480 |
| negative elements | 256 | 258 | 299 | 327 | 306 | 298 | 312 | 256 |
| nets that grew | 14 | 14 | 14 | 15 | 15 | 15 | 15 | 14 |
| worst arc (share of bound) | 0.0121 | 0.00878 | 0.0101 | 0.00894 | 0.0158 | 0.00959 | 0.00685 | 0.0121 |

The extracted netlist has 256 nodes, 267 resistors and 343 capacitors. At the f_max order the nets CLK, D, SCD, SCE, VGND, VPWR, a_299_47, a_556_369, a_933_413, a_193_47, a_1092_183, a_1349_413, a_1520_315, a_27_47 grew.
Transient CPU time of one deck: full 0.715 s, reduced at the f_max order 0.712 s (1.00 of full), plain 0.279 s (0.39).
Every arc of the comparison at the f_max order meets its bound.
Not an outlier (median residual -0.289, 0.25 scaled deviations from the pool).

### sky130_fd_sc_hd__buf_8

f_max 3.75e+10 Hz, f_max order 0, order needed 0, kit median 3.46%.

| order | 0 | 1 | 2 | 3 | 4 | 6 | 8 | fmax |
|---|---|---|---|---|---|---|---|---|
| port AC to the fastest mode | 1.92 | 1.22 | 0.897 | 0.746 | 0.653 | 0.653 | 0.653 | 1.92 |
| port AC to f_max | 3.19e-07 | 3.5e-08 | 2.48e-08 | 2.2e-08 | 8.25e-09 | 7.23e-09 | 6.52e-09 | 3.19e-07 |
| least break frequency (Hz) | 2.2e+13 | 4.93e+13 | 6.2e+13 | 6.96e+13 | 1.24e+14 | 2.47e+14 | 2.47e+14 | 2.2e+13 |
| nodes, R, C | 94, 466, 541 | 99, 528, 546 | 104, 660, 615 | 109, 654, 556 | 114, 714, 561 | 124, 834, 571 | 134, 958, 560 | 94, 466, 541 |
| negative elements | 444 | 464 | 521 | 484 | 508 | 568 | 586 | 444 |
| nets that grew | 5 | 5 | 5 | 5 | 5 | 5 | 5 | 5 |
| worst arc (share of bound) | 0.00315 | 0.0057 | 0.00638 | 0.00638 | 0.00716 | 0.00725 | 0.00638 | 0.00315 |

The extracted netlist has 194 nodes, 216 resistors and 197 capacitors. At the f_max order the nets A, VGND, VPWR, X, a_27_47 grew.
Transient CPU time of one deck: full 0.166 s, reduced at the f_max order 0.351 s (2.11 of full), plain 0.0484 s (0.29).
Every arc of the comparison at the f_max order meets its bound.
Not an outlier (median residual -0.603, 0.70 scaled deviations from the pool).

### sky130_fd_sc_hd__inv_1

f_max 3.75e+10 Hz, f_max order 0, order needed 0, kit median 9.17%.

| order | 0 | 1 | 2 | 3 | 4 | 6 | 8 | fmax |
|---|---|---|---|---|---|---|---|---|
| port AC to the fastest mode | 0.269 | 4.38e-16 | 4.38e-16 | 4.38e-16 | 4.38e-16 | 4.38e-16 | 4.38e-16 | 0.269 |
| port AC to f_max | 1.21e-07 | 4.38e-16 | 4.38e-16 | 4.38e-16 | 4.38e-16 | 4.38e-16 | 4.38e-16 | 1.21e-07 |
| least break frequency (Hz) | 2.75e+13 | none | none | none | none | none | none | 2.75e+13 |
| nodes, R, C | 14, 9, 26 | 16, 13, 24 | 16, 13, 24 | 16, 13, 24 | 16, 13, 24 | 16, 13, 24 | 16, 13, 24 | 14, 9, 26 |
| negative elements | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 4 |
| nets that grew | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| worst arc (share of bound) | 0.00459 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00459 |

The extracted netlist has 16 nodes, 11 resistors and 24 capacitors. At the f_max order the nets A grew.
Transient CPU time of one deck: full 0.00583 s, reduced at the f_max order 0.00577 s (0.99 of full), plain 0.00477 s (0.82).
Every arc of the comparison at the f_max order meets its bound.
Not an outlier (median residual +0.0471, 0.25 scaled deviations from the pool).

### sky130_fd_sc_hd__nand2_1

f_max 3.75e+10 Hz, f_max order 0, order needed 0, kit median 7.50%.

| order | 0 | 1 | 2 | 3 | 4 | 6 | 8 | fmax |
|---|---|---|---|---|---|---|---|---|
| port AC to the fastest mode | 0.58 | 0.414 | 1.14e-13 | 1.14e-13 | 1.14e-13 | 1.14e-13 | 1.14e-13 | 0.58 |
| port AC to f_max | 1.21e-07 | 1.76e-09 | 1.14e-13 | 1.14e-13 | 1.14e-13 | 1.14e-13 | 1.14e-13 | 1.21e-07 |
| least break frequency (Hz) | 2.77e+13 | 7.68e+14 | none | none | none | none | none | 2.77e+13 |
| nodes, R, C | 23, 19, 49 | 27, 27, 41 | 28, 29, 41 | 28, 29, 41 | 28, 29, 41 | 28, 29, 41 | 28, 29, 41 | 23, 19, 49 |
| negative elements | 13 | 4 | 3 | 3 | 3 | 3 | 3 | 13 |
| nets that grew | 3 | 3 | 4 | 4 | 4 | 4 | 4 | 3 |
| worst arc (share of bound) | 0.00675 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00675 |

The extracted netlist has 28 nodes, 22 resistors and 41 capacitors. At the f_max order the nets A, B, VPWR grew.
Transient CPU time of one deck: full 0.0114 s, reduced at the f_max order 0.00954 s (0.84 of full), plain 0.00733 s (0.64).
Every arc of the comparison at the f_max order meets its bound.
Not an outlier (median residual -1.56, 2.10 scaled deviations from the pool).

## Reduced against full

| bin (share of the bound) | count |
|---|---|
| 0 to 0.01 | 3028 |
| 0.01 to 0.02 | 49 |
| 0.02 to 0.05 | 9 |
| 0.05 to 0.1 | 0 |
| 0.1 to 0.2 | 0 |
| 0.2 to 0.5 | 0 |
| 0.5 to 1 | 0 |
| 1 and above | 0 |

3086 values, median 2.08e-05 share of the bound.

Every arc and constraint item of the comparison at the f_max order, drawn in build/study/tt/histograms/reduced_against_full.png.

## Written Liberty against the kit

| bin (%) | count |
|---|---|
| below -20 | 14 |
| -20 to -10 | 8 |
| -10 to -5 | 28 |
| -5 to -2 | 125 |
| -2 to 0 | 196 |
| 0 to 2 | 369 |
| 2 to 5 | 880 |
| 5 to 10 | 734 |
| 10 to 20 | 502 |
| 20 and above | 312 |

3168 values, median 4.85 %.

Every delay and slew entry of signoff's reference report, drawn in build/study/tt/histograms/liberty_against_kit.png.
