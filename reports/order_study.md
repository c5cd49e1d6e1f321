# Order study

Run: `edrom study order --cells sky130_fd_sc_hd__a2111oi_2 sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 --arcs sky130_fd_sc_hd__a2111oi_2 sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 --corner tt` at commit e906eb8 on 2026-12-23, 8416 transients run and 890 decks from the cache.

The reduced netlist of every cell at orders 0, 1, 2, 3, 4, 6 and 8 (each net capped at its own pole count) and at the f_max order, against the extracted netlist.

## Port AC error

Worst entry error over the nets with internal nodes, in numpy, each net swept from 1 MHz to its fastest mode; an entry's error is divided by the larger of the entry and the geometric mean of its diagonal terms.

| cell | nets | order 0 | order 1 | order 2 | order 3 | order 4 | order 6 | order 8 | order fmax |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2111oi_2 | 10 | 1 | 0.679 | 0.679 | 0.679 | 0.473 | 0.393 | 0.064 | 1 |
| sky130_fd_sc_hd__mux4_1 | 15 | 9.04 | 3.14 | 3.1 | 0.522 | 0.461 | 0.277 | 0.125 | 9.04 |
| sky130_fd_sc_hd__fa_1 | 13 | 2.53 | 2.45 | 2.37 | 2.3 | 2.23 | 1.95 | 1.71 | 2.53 |
| sky130_fd_sc_hd__ebufn_4 | 9 | 5.01 | 2.51 | 2.51 | 0.572 | 0.493 | 0.112 | 0.112 | 5.01 |
| sky130_fd_sc_hd__sdfxtp_1 | 15 | 2.7 | 2.07 | 0.844 | 0.703 | 0.543 | 0.463 | 0.44 | 2.7 |
| sky130_fd_sc_hd__buf_8 | 5 | 1.92 | 1.22 | 0.897 | 0.746 | 0.653 | 0.653 | 0.653 | 1.92 |
| sky130_fd_sc_hd__inv_1 | 2 | 0.269 | 4.38e-16 | 4.38e-16 | 4.38e-16 | 4.38e-16 | 4.38e-16 | 4.38e-16 | 0.269 |
| sky130_fd_sc_hd__nand2_1 | 4 | 0.58 | 0.414 | 1.14e-13 | 1.14e-13 | 1.14e-13 | 1.14e-13 | 1.14e-13 | 0.58 |

sky130_fd_sc_hd__a2111oi_2: the nets VNB, VPB, a_287_297, a_923_47, a_684_47, a_115_297 have no internal node, are copied unchanged and have nothing to judge.

sky130_fd_sc_hd__mux4_1: the nets VNB, VPB, X, a_27_413, a_757_363, a_27_47, a_193_47, a_923_363, a_193_413 have no internal node, are copied unchanged and have nothing to judge.

sky130_fd_sc_hd__fa_1: the nets VNB, VPB, a_208_47, a_1091_47, a_1163_47, a_208_413, a_1163_413, a_1091_413 have no internal node, are copied unchanged and have nothing to judge.

sky130_fd_sc_hd__ebufn_4: the nets VNB, VPB have no internal node, are copied unchanged and have nothing to judge.

sky130_fd_sc_hd__sdfxtp_1: the nets VNB, VPB, a_640_369, a_467_369, a_1030_47, a_1026_413, a_657_47, a_1433_413, a_1478_47, a_483_47 have no internal node, are copied unchanged and have nothing to judge.

sky130_fd_sc_hd__buf_8: the nets VNB, VPB have no internal node, are copied unchanged and have nothing to judge.

sky130_fd_sc_hd__inv_1: the nets VGND, VNB, VPB, VPWR have no internal node, are copied unchanged and have nothing to judge.

sky130_fd_sc_hd__nand2_1: the nets VGND, VNB, VPB, a_113_47 have no internal node, are copied unchanged and have nothing to judge.

A rise of a net's error from one order to the next by more than twice its rounding floor (the larger of 1e-13 and the error between the net and itself with its nodes in reverse order) fails the study. The largest floor over the nets of each cell: sky130_fd_sc_hd__a2111oi_2 4e-13, sky130_fd_sc_hd__mux4_1 3.2e-12, sky130_fd_sc_hd__fa_1 1.8e-12, sky130_fd_sc_hd__ebufn_4 1.5e-12, sky130_fd_sc_hd__sdfxtp_1 1.6e-12, sky130_fd_sc_hd__buf_8 9.5e-13, sky130_fd_sc_hd__inv_1 1e-13, sky130_fd_sc_hd__nand2_1 1e-13. The f_max order of each cell is given with its sizes below.

## Break frequencies

The lowest swept frequency at which a net's error reaches 5%, least over the nets of the cell, or none below the fastest mode of any net.

| cell | order 0 | order 1 | order 2 | order 3 | order 4 | order 6 | order 8 | order fmax |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2111oi_2 | 2.19e+13 | 3.37e+13 | 2e+14 | 3.16e+14 | 5.62e+14 | 8.91e+14 | 6.31e+16 | 2.19e+13 |
| sky130_fd_sc_hd__mux4_1 | 3.26e+12 | 1.78e+13 | 2.82e+13 | 5.96e+13 | 4.87e+14 | 6.87e+14 | 7.02e+15 | 3.26e+12 |
| sky130_fd_sc_hd__fa_1 | 9.74e+12 | 2.18e+13 | 3.72e+13 | 3.76e+13 | 1.97e+14 | 5.47e+14 | 1.54e+15 | 9.74e+12 |
| sky130_fd_sc_hd__ebufn_4 | 3.84e+12 | 2.41e+13 | 6.04e+13 | 3.49e+14 | 3.92e+14 | 8.74e+15 | 2.69e+16 | 3.84e+12 |
| sky130_fd_sc_hd__sdfxtp_1 | 5.78e+12 | 1.92e+13 | 2.56e+13 | 5.71e+13 | 3.43e+14 | 5.4e+14 | 5.4e+14 | 5.78e+12 |
| sky130_fd_sc_hd__buf_8 | 2.2e+13 | 4.93e+13 | 6.2e+13 | 6.96e+13 | 1.24e+14 | 2.47e+14 | 2.47e+14 | 2.2e+13 |
| sky130_fd_sc_hd__inv_1 | 2.75e+13 | none | none | none | none | none | none | 2.75e+13 |
| sky130_fd_sc_hd__nand2_1 | 2.77e+13 | 7.68e+14 | none | none | none | none | none | 2.77e+13 |

## Sizes and transient CPU time

Nodes, resistors, capacitors and negative elements, and ngspice's transient analysis time of one deck (the first arc and state at the grid centre) against the full netlist's, from one run in one folder.

| cell | netlist | cell order | nodes | R | C | negative | CPU against full |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2111oi_2 | full |  | 136 | 127 | 187 | 0 | 1.00 |
| sky130_fd_sc_hd__a2111oi_2 | plain |  | 16 | 0 | 0 | 0 | 0.53 |
| sky130_fd_sc_hd__a2111oi_2 | 0 | 0 | 90 | 172 | 289 | 148 | 1.09 |
| sky130_fd_sc_hd__a2111oi_2 | 1 | 1 | 100 | 220 | 293 | 144 | 0.74 |
| sky130_fd_sc_hd__a2111oi_2 | 2 | 2 | 110 | 285 | 291 | 164 | 0.81 |
| sky130_fd_sc_hd__a2111oi_2 | 3 | 3 | 117 | 340 | 268 | 172 | 0.79 |
| sky130_fd_sc_hd__a2111oi_2 | 4 | 4 | 121 | 350 | 257 | 172 | 0.96 |
| sky130_fd_sc_hd__a2111oi_2 | 6 | 6 | 125 | 386 | 261 | 186 | 1.29 |
| sky130_fd_sc_hd__a2111oi_2 | 8 | 8 | 129 | 421 | 246 | 189 | 0.88 |
| sky130_fd_sc_hd__a2111oi_2 | fmax | 0 | 90 | 172 | 289 | 148 | 0.80 |
| sky130_fd_sc_hd__mux4_1 | full |  | 204 | 206 | 341 | 0 | 1.00 |
| sky130_fd_sc_hd__mux4_1 | plain |  | 24 | 0 | 0 | 0 | 0.34 |
| sky130_fd_sc_hd__mux4_1 | 0 | 0 | 115 | 196 | 413 | 161 | 1.36 |
| sky130_fd_sc_hd__mux4_1 | 1 | 1 | 130 | 262 | 420 | 157 | 1.34 |
| sky130_fd_sc_hd__mux4_1 | 2 | 2 | 141 | 322 | 411 | 173 | 1.30 |
| sky130_fd_sc_hd__mux4_1 | 3 | 3 | 148 | 368 | 418 | 190 | 1.50 |
| sky130_fd_sc_hd__mux4_1 | 4 | 4 | 155 | 406 | 368 | 184 | 1.38 |
| sky130_fd_sc_hd__mux4_1 | 6 | 6 | 159 | 438 | 372 | 201 | 1.28 |
| sky130_fd_sc_hd__mux4_1 | 8 | 8 | 163 | 470 | 376 | 211 | 1.47 |
| sky130_fd_sc_hd__mux4_1 | fmax | 0 | 115 | 196 | 413 | 161 | 1.32 |
| sky130_fd_sc_hd__fa_1 | full |  | 222 | 246 | 293 | 0 | 1.00 |
| sky130_fd_sc_hd__fa_1 | plain |  | 21 | 0 | 0 | 0 | 0.37 |
| sky130_fd_sc_hd__fa_1 | 0 | 0 | 121 | 239 | 397 | 205 | 1.14 |
| sky130_fd_sc_hd__fa_1 | 1 | 1 | 134 | 304 | 403 | 212 | 1.28 |
| sky130_fd_sc_hd__fa_1 | 2 | 2 | 145 | 363 | 399 | 219 | 1.33 |
| sky130_fd_sc_hd__fa_1 | 3 | 3 | 153 | 411 | 407 | 234 | 1.43 |
| sky130_fd_sc_hd__fa_1 | 4 | 4 | 161 | 468 | 399 | 254 | 1.29 |
| sky130_fd_sc_hd__fa_1 | 6 | 6 | 172 | 580 | 367 | 282 | 1.72 |
| sky130_fd_sc_hd__fa_1 | 8 | 8 | 180 | 631 | 370 | 311 | 1.72 |
| sky130_fd_sc_hd__fa_1 | fmax | 0 | 121 | 239 | 397 | 205 | 1.08 |
| sky130_fd_sc_hd__ebufn_4 | full |  | 156 | 161 | 186 | 0 | 1.00 |
| sky130_fd_sc_hd__ebufn_4 | plain |  | 11 | 0 | 0 | 0 | 0.53 |
| sky130_fd_sc_hd__ebufn_4 | 0 | 0 | 87 | 218 | 315 | 198 | 1.86 |
| sky130_fd_sc_hd__ebufn_4 | 1 | 1 | 96 | 279 | 324 | 204 | 2.12 |
| sky130_fd_sc_hd__ebufn_4 | 2 | 2 | 105 | 344 | 330 | 240 | 2.19 |
| sky130_fd_sc_hd__ebufn_4 | 3 | 3 | 113 | 407 | 338 | 251 | 1.56 |
| sky130_fd_sc_hd__ebufn_4 | 4 | 4 | 121 | 473 | 331 | 266 | 1.71 |
| sky130_fd_sc_hd__ebufn_4 | 6 | 6 | 134 | 546 | 254 | 241 | 1.65 |
| sky130_fd_sc_hd__ebufn_4 | 8 | 8 | 142 | 598 | 259 | 254 | 2.45 |
| sky130_fd_sc_hd__ebufn_4 | fmax | 0 | 87 | 218 | 315 | 198 | 1.16 |
| sky130_fd_sc_hd__sdfxtp_1 | full |  | 256 | 267 | 343 | 0 | 1.00 |
| sky130_fd_sc_hd__sdfxtp_1 | plain |  | 25 | 0 | 0 | 0 | 0.39 |
| sky130_fd_sc_hd__sdfxtp_1 | 0 | 0 | 137 | 296 | 480 | 256 | 1.31 |
| sky130_fd_sc_hd__sdfxtp_1 | 1 | 1 | 152 | 379 | 486 | 258 | 1.18 |
| sky130_fd_sc_hd__sdfxtp_1 | 2 | 2 | 164 | 457 | 492 | 299 | 1.37 |
| sky130_fd_sc_hd__sdfxtp_1 | 3 | 3 | 175 | 540 | 493 | 327 | 1.36 |
| sky130_fd_sc_hd__sdfxtp_1 | 4 | 4 | 185 | 609 | 425 | 306 | 1.17 |
| sky130_fd_sc_hd__sdfxtp_1 | 6 | 6 | 191 | 642 | 403 | 298 | 1.22 |
| sky130_fd_sc_hd__sdfxtp_1 | 8 | 8 | 195 | 686 | 407 | 312 | 1.30 |
| sky130_fd_sc_hd__sdfxtp_1 | fmax | 0 | 137 | 296 | 480 | 256 | 1.00 |
| sky130_fd_sc_hd__buf_8 | full |  | 194 | 216 | 197 | 0 | 1.00 |
| sky130_fd_sc_hd__buf_8 | plain |  | 7 | 0 | 0 | 0 | 0.29 |
| sky130_fd_sc_hd__buf_8 | 0 | 0 | 94 | 466 | 541 | 444 | 1.38 |
| sky130_fd_sc_hd__buf_8 | 1 | 1 | 99 | 528 | 546 | 464 | 1.42 |
| sky130_fd_sc_hd__buf_8 | 2 | 2 | 104 | 660 | 615 | 521 | 2.89 |
| sky130_fd_sc_hd__buf_8 | 3 | 3 | 109 | 654 | 556 | 484 | 1.85 |
| sky130_fd_sc_hd__buf_8 | 4 | 4 | 114 | 714 | 561 | 508 | 2.17 |
| sky130_fd_sc_hd__buf_8 | 6 | 6 | 124 | 834 | 571 | 568 | 2.20 |
| sky130_fd_sc_hd__buf_8 | 8 | 8 | 134 | 958 | 560 | 586 | 1.93 |
| sky130_fd_sc_hd__buf_8 | fmax | 0 | 94 | 466 | 541 | 444 | 2.11 |
| sky130_fd_sc_hd__inv_1 | full |  | 16 | 11 | 24 | 0 | 1.00 |
| sky130_fd_sc_hd__inv_1 | plain |  | 6 | 0 | 0 | 0 | 0.82 |
| sky130_fd_sc_hd__inv_1 | 0 | 0 | 14 | 9 | 26 | 4 | 1.59 |
| sky130_fd_sc_hd__inv_1 | 1 | 1 | 16 | 13 | 24 | 0 | 1.13 |
| sky130_fd_sc_hd__inv_1 | 2 | 1 | 16 | 13 | 24 | 0 | 0.98 |
| sky130_fd_sc_hd__inv_1 | 3 | 1 | 16 | 13 | 24 | 0 | 1.09 |
| sky130_fd_sc_hd__inv_1 | 4 | 1 | 16 | 13 | 24 | 0 | 1.87 |
| sky130_fd_sc_hd__inv_1 | 6 | 1 | 16 | 13 | 24 | 0 | 0.98 |
| sky130_fd_sc_hd__inv_1 | 8 | 1 | 16 | 13 | 24 | 0 | 1.06 |
| sky130_fd_sc_hd__inv_1 | fmax | 0 | 14 | 9 | 26 | 4 | 0.99 |
| sky130_fd_sc_hd__nand2_1 | full |  | 28 | 22 | 41 | 0 | 1.00 |
| sky130_fd_sc_hd__nand2_1 | plain |  | 8 | 0 | 0 | 0 | 0.64 |
| sky130_fd_sc_hd__nand2_1 | 0 | 0 | 23 | 19 | 49 | 13 | 0.88 |
| sky130_fd_sc_hd__nand2_1 | 1 | 1 | 27 | 27 | 41 | 4 | 0.89 |
| sky130_fd_sc_hd__nand2_1 | 2 | 2 | 28 | 29 | 41 | 3 | 0.89 |
| sky130_fd_sc_hd__nand2_1 | 3 | 2 | 28 | 29 | 41 | 3 | 0.86 |
| sky130_fd_sc_hd__nand2_1 | 4 | 2 | 28 | 29 | 41 | 3 | 0.95 |
| sky130_fd_sc_hd__nand2_1 | 6 | 2 | 28 | 29 | 41 | 3 | 0.96 |
| sky130_fd_sc_hd__nand2_1 | 8 | 2 | 28 | 29 | 41 | 3 | 0.91 |
| sky130_fd_sc_hd__nand2_1 | fmax | 0 | 23 | 19 | 49 | 13 | 0.84 |

## Arc error

Worst delay or slew error of the kept side states at the four grid corners, as a share of the bound (the larger of 5% and 2 ps), and the floor: the full netlist against itself with its elements in reverse order.

| cell | arc | floor | order 0 | order 1 | order 2 | order 3 | order 4 | order 6 | order 8 | order fmax |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2111oi_2 | A1_Y_negative | 8.28e-06 | 0.0035 | 0.0054 | 0.000647 | 0.000256 | 9.66e-06 | 4.83e-06 | 0 | 0.0035 |
| sky130_fd_sc_hd__a2111oi_2 | B1_Y_negative | 0 | 0.00581 | 0.00863 | 0.00788 | 0.00935 | 0.0095 | 0.00998 | 0.0101 | 0.00581 |
| sky130_fd_sc_hd__a2111oi_2 | C1_Y_negative | 0 | 0.00137 | 0.00169 | 4.78e-05 | 4.78e-05 | 4.78e-05 | 4.78e-05 | 4.78e-05 | 0.00137 |
| sky130_fd_sc_hd__a2111oi_2 | D1_Y_negative | 0 | 0.00139 | 0.000114 | 0.000114 | 0.000114 | 0.000114 | 0.000114 | 0.000114 | 0.00139 |
| sky130_fd_sc_hd__a2111oi_2 | A2_Y_negative | 0 | 0.00103 | 0.000132 | 8.21e-05 | 8.21e-05 | 0.000613 | 0.000613 | 0.000613 | 0.00103 |
| sky130_fd_sc_hd__mux4_1 | A0_X_positive | 0.00328 | 0.0112 | 0.00435 | 0.00405 | 0.00391 | 0.00324 | 0.00305 | 0.00236 | 0.0112 |
| sky130_fd_sc_hd__mux4_1 | S0_X_positive | 0.00102 | 0.00831 | 0.00876 | 0.00874 | 0.00874 | 0.00874 | 0.00874 | 0.00874 | 0.00831 |
| sky130_fd_sc_hd__mux4_1 | S0_X_negative | 0.00879 | 0.0107 | 0.0177 | 0.0177 | 0.0177 | 0.0177 | 0.0177 | 0.0177 | 0.0107 |
| sky130_fd_sc_hd__mux4_1 | S1_X_positive | 0.000164 | 0.0085 | 0.00594 | 0.00721 | 0.00155 | 0.00766 | 0.00757 | 0.0076 | 0.0085 |
| sky130_fd_sc_hd__mux4_1 | S1_X_negative | 0.000743 | 0.0121 | 0.00469 | 0.00741 | 0.00669 | 0.00726 | 0.00734 | 0.00731 | 0.0121 |
| sky130_fd_sc_hd__mux4_1 | A1_X_positive | 9.98e-05 | 0.0141 | 0.00622 | 0.00674 | 0.00704 | 0.00672 | 0.00668 | 0.00668 | 0.0141 |
| sky130_fd_sc_hd__mux4_1 | A2_X_positive | 1.42e-05 | 0.017 | 0.00653 | 0.0065 | 0.0061 | 0.00609 | 0.00152 | 0.00104 | 0.017 |
| sky130_fd_sc_hd__mux4_1 | A3_X_positive | 0.00202 | 0.0104 | 0.00488 | 0.00847 | 0.00688 | 0.00491 | 0.00598 | 0.0027 | 0.0104 |
| sky130_fd_sc_hd__fa_1 | A_COUT_positive | 0.00175 | 0.0249 | 0.00532 | 0.00923 | 0.00482 | 0.00585 | 0.00728 | 0.00878 | 0.0249 |
| sky130_fd_sc_hd__fa_1 | B_COUT_positive | 0.0082 | 0.0201 | 0.0143 | 0.0142 | 0.00356 | 0.014 | 0.0144 | 0.0144 | 0.0201 |
| sky130_fd_sc_hd__fa_1 | CIN_COUT_positive | 0.000379 | 0.0066 | 0.00644 | 0.00564 | 0.00675 | 0.00672 | 0.0064 | 0.00665 | 0.0066 |
| sky130_fd_sc_hd__fa_1 | A_SUM_positive | 6.75e-05 | 0.0056 | 0.00454 | 0.00327 | 0.0012 | 0.00705 | 0.00156 | 0.00135 | 0.0056 |
| sky130_fd_sc_hd__fa_1 | A_SUM_negative | 0.0091 | 0.0216 | 0.0109 | 0.0092 | 0.00853 | 0.0133 | 0.0044 | 0.00725 | 0.0216 |
| sky130_fd_sc_hd__fa_1 | B_SUM_positive | 0.00839 | 0.00452 | 0.0251 | 0.027 | 0.00844 | 0.00828 | 0.0175 | 0.0172 | 0.00452 |
| sky130_fd_sc_hd__fa_1 | B_SUM_negative | 0.0106 | 0.0157 | 0.00798 | 0.0101 | 0.00933 | 0.00632 | 0.00334 | 0.00645 | 0.0157 |
| sky130_fd_sc_hd__fa_1 | CIN_SUM_positive | 0.00569 | 0.00722 | 0.00423 | 0.00207 | 0.00225 | 0.00376 | 0.00356 | 0.00205 | 0.00722 |
| sky130_fd_sc_hd__fa_1 | CIN_SUM_negative | 0.00744 | 0.0123 | 0.00851 | 0.00367 | 0.00896 | 0.00799 | 0.00444 | 0.00719 | 0.0123 |
| sky130_fd_sc_hd__ebufn_4 | A_Z_positive | 0 | 0.00402 | 0.00362 | 0.00418 | 0.00122 | 0.00043 | 0.00196 | 0.00207 | 0.00402 |
| sky130_fd_sc_hd__ebufn_4 | TE_B_Z_enable | 0.00832 | 0.000959 | 0.000634 | 0.00161 | 0.00268 | 0.0019 | 0.00228 | 0.00872 | 0.000959 |
| sky130_fd_sc_hd__ebufn_4 | TE_B_Z_disable | 0 | 0.000545 | 1.49e-05 | 1e-05 | 1.5e-05 | 2.5e-05 | 2.5e-05 | 2.5e-05 | 0.000545 |
| sky130_fd_sc_hd__sdfxtp_1 | CLK_Q_rising | 0.00966 | 0.0121 | 0.00878 | 0.0101 | 0.00894 | 0.0158 | 0.00959 | 0.00685 | 0.0121 |
| sky130_fd_sc_hd__buf_8 | A_X_positive | 1e-05 | 0.00315 | 0.0057 | 0.00638 | 0.00638 | 0.00716 | 0.00725 | 0.00638 | 0.00315 |
| sky130_fd_sc_hd__inv_1 | A_Y_negative | 0 | 0.00459 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00459 |
| sky130_fd_sc_hd__nand2_1 | A_Y_negative | 0 | 0.00675 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00675 |
| sky130_fd_sc_hd__nand2_1 | B_Y_negative | 0 | 0.00614 | 0 | 0 | 0 | 0 | 0 | 0 | 0.00614 |

## Verdict

The port AC error of no net rises with order.

Misses: arc errors that rise above the floor from one order to the next:

- sky130_fd_sc_hd__a2111oi_2 A1_Y_negative: 0.0035 at order 0, 0.0054 at order 1
- sky130_fd_sc_hd__a2111oi_2 B1_Y_negative: 0.00581 at order 0, 0.00863 at order 1
- sky130_fd_sc_hd__a2111oi_2 B1_Y_negative: 0.00788 at order 2, 0.00935 at order 3
- sky130_fd_sc_hd__a2111oi_2 B1_Y_negative: 0.00935 at order 3, 0.0095 at order 4
- sky130_fd_sc_hd__a2111oi_2 B1_Y_negative: 0.0095 at order 4, 0.00998 at order 6
- sky130_fd_sc_hd__a2111oi_2 B1_Y_negative: 0.00998 at order 6, 0.0101 at order 8
- sky130_fd_sc_hd__a2111oi_2 C1_Y_negative: 0.00137 at order 0, 0.00169 at order 1
- sky130_fd_sc_hd__a2111oi_2 A2_Y_negative: 8.21e-05 at order 3, 0.000613 at order 4
- sky130_fd_sc_hd__mux4_1 S1_X_positive: 0.00594 at order 1, 0.00721 at order 2
- sky130_fd_sc_hd__mux4_1 S1_X_positive: 0.00155 at order 3, 0.00766 at order 4
- sky130_fd_sc_hd__mux4_1 S1_X_negative: 0.00469 at order 1, 0.00741 at order 2
- sky130_fd_sc_hd__mux4_1 A1_X_positive: 0.00622 at order 1, 0.00674 at order 2
- sky130_fd_sc_hd__mux4_1 A1_X_positive: 0.00674 at order 2, 0.00704 at order 3
- sky130_fd_sc_hd__mux4_1 A3_X_positive: 0.00488 at order 1, 0.00847 at order 2
- sky130_fd_sc_hd__fa_1 A_COUT_positive: 0.00532 at order 1, 0.00923 at order 2
- sky130_fd_sc_hd__fa_1 B_COUT_positive: 0.00356 at order 3, 0.014 at order 4
- sky130_fd_sc_hd__fa_1 CIN_COUT_positive: 0.00564 at order 2, 0.00675 at order 3
- sky130_fd_sc_hd__fa_1 A_SUM_positive: 0.0012 at order 3, 0.00705 at order 4
- sky130_fd_sc_hd__fa_1 B_SUM_positive: 0.00452 at order 0, 0.0251 at order 1
- sky130_fd_sc_hd__fa_1 B_SUM_positive: 0.00828 at order 4, 0.0175 at order 6
- sky130_fd_sc_hd__ebufn_4 A_Z_positive: 0.00362 at order 1, 0.00418 at order 2
- sky130_fd_sc_hd__ebufn_4 A_Z_positive: 0.00043 at order 4, 0.00196 at order 6
- sky130_fd_sc_hd__ebufn_4 A_Z_positive: 0.00196 at order 6, 0.00207 at order 8
- sky130_fd_sc_hd__ebufn_4 TE_B_Z_disable: 1e-05 at order 2, 1.5e-05 at order 3
- sky130_fd_sc_hd__ebufn_4 TE_B_Z_disable: 1.5e-05 at order 3, 2.5e-05 at order 4
- sky130_fd_sc_hd__buf_8 A_X_positive: 0.00315 at order 0, 0.0057 at order 1
- sky130_fd_sc_hd__buf_8 A_X_positive: 0.0057 at order 1, 0.00638 at order 2
- sky130_fd_sc_hd__buf_8 A_X_positive: 0.00638 at order 3, 0.00716 at order 4
- sky130_fd_sc_hd__buf_8 A_X_positive: 0.00716 at order 4, 0.00725 at order 6
