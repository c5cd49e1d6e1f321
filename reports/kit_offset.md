# Kit offset

The kit median of an extracted cell is the median error of its Liberty against the kit's tables, and the specification holds it to 10%. This report splits the offset of the extracted netlists into steps, measures alternatives of the extraction on the same points, and gives the decision taken on each. Every figure is the median signed change in percent of the kit's table value (positive is slower) over the grid corners and the centre of every arc, both input edges and the four tables, with each netlist's value taken from its slowest side state, as printed by `edrom study kit-offset` on the six cells that the method covers.

| netlist | what it holds |
|---|---|
| kit | the cell's subcircuit from the kit's SPICE netlist (w and l only) |
| plain | Magic's LVS netlist (devices with ad, as, pd and ps, no parasitics) |
| c_only | the RC netlist with every resistor shorted, devices as in the plain netlist |
| supplies_shorted | the RC netlist with the resistors of VPWR, VGND, VPB and VNB shorted |
| full | the RC netlist that edrom characterises and signoff simulates |

## Before the change

Run: `edrom study kit-offset --cells sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__a2111oi_2 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 --corner tt` on 2026-12-22, with the study code of commit b6ed92b on the extraction of commit beb424b.

| step | buf_8 | mux4_1 | a2111oi_2 | fa_1 | inv_1 | nand2_1 |
|---|---|---|---|---|---|---|
| kit netlist against the kit's table | -15.19 | -21.45 | -17.11 | -17.83 | -4.22 | +4.30 |
| plain layout netlist against the kit netlist | +1.95 | +10.18 | +8.17 | +5.23 | +2.62 | +3.21 |
| extracted capacitance | +4.47 | +17.78 | +13.07 | +15.07 | +4.07 | +7.27 |
| resistance of signal nets | +3.96 | +4.38 | +6.44 | +2.03 | +1.02 | +1.74 |
| resistance of the supply nets | +10.43 | +11.03 | +5.22 | +8.20 | +5.60 | +4.59 |
| full RC against the kit's table | +4.51 | +20.22 | +15.87 | +15.01 | +22.25 | +21.22 |
| alternative: source and drain resistance of the extraction alone (nrd = nrs = 0) | -5.52 | -8.00 | -6.79 | -7.76 | -5.00 | -8.24 |
| alternative: capacitance to the substrate from the .ext file, coupling counted once | -0.02 | +0.43 | -5.30 | +0.20 | -1.87 | -3.58 |

## Alternatives and decisions

| alternative | measured | decision | reason |
|---|---|---|---|
| device model's source and drain resistance off (nrd = nrs = 0) | -5.0 to -8.2 on every cell, before the change | taken | The RC netlist holds a resistor from every source and drain to its contact, through the diffusion and the contact cuts of the layout. The device models add their own, rsh times nrd and nrs, with nrd = nrs = 0.14 / w by default and rsh = 89.1 / w + 443.5 ohm per square (nfet_01v8) or 361 / w + 1489 (pfet_01v8_hvt), which neither the kit nor Magic's netlist overrides. The same resistance was counted twice. The extraction keeps the layout's own resistance, and the plain netlist keeps the model's. |
| substrate capacitance from the .ext file, each coupling once | -5.3 to +0.4, before the change | taken | extresist gives every node a share of its net's coupling and ext2spice writes it to VNB beside the coupling capacitors, so on every labelled net each coupling was counted twice, and nets with generated names lost their own substrate capacitance. Each net now gets its substrate capacitance from the .ext file plus the coupling to nets without a coupling capacitor in the netlist. |
| variants hrhc, lrhc, hrlc, lrlc of the ngspice style | see the table below | refused | They are the high and low corners of the tech file's resistance and capacitance values, not the typical process that the tt corner and the kit's tables stand for. |
| variant orig | not extracted | refused | Netgen cannot match its plain netlist to the kit's netlist (pin matching fails). The style writes the devices as plain MOSFETs without the parameters of the kit's subcircuits. |
| variant si | not extracted | refused | Netgen reports property errors, because lengths are written in metres against the kit netlist's microns. The geometry is that of the nominal style. |
| extresist tolerance 1 (the default) against 10 | 0.00 on every cell | kept at 10 | Both give the same resistors and capacitors by value on every cell. |

The other steps show no fault. The kit's own transistor netlist runs 4 to 21% faster than the kit's tables on five of the six cells, the plain netlist adds the junction capacitance of its diffusion areas and perimeters (the tech file leaves diffusion capacitance to the device models), and the resistance steps are the extraction's own. No bound was changed.

## After the change

Run: `edrom study kit-offset --cells sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__a2111oi_2 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 --corner tt` with the code and the extraction of commit 53d6147, on 2026-12-22. The variant rows are each variant against the full netlist of this run. The resistance steps are net of the device model's source and drain resistance, which the c_only netlist keeps and the RC netlists switch off.

| step | buf_8 | mux4_1 | a2111oi_2 | fa_1 | inv_1 | nand2_1 |
|---|---|---|---|---|---|---|
| kit netlist against the kit's table | -15.19 | -21.45 | -17.11 | -17.83 | -4.22 | +4.30 |
| plain layout netlist against the kit netlist | +1.95 | +10.18 | +8.17 | +5.23 | +2.62 | +3.21 |
| extracted capacitance | +3.76 | +18.75 | +8.08 | +15.14 | +2.43 | +4.01 |
| resistance of signal nets | -0.73 | -3.22 | +0.35 | -5.30 | -3.58 | -6.26 |
| resistance of the supply nets | +10.53 | +10.96 | +4.84 | +8.06 | +5.38 | +4.51 |
| full RC against the kit's table | -0.50 | +14.04 | +5.28 | +7.19 | +9.10 | +11.92 |
| variant hrhc | +7.14 | +9.52 | +7.62 | +7.22 | +3.24 | +3.16 |
| variant lrhc | -4.41 | -0.48 | -3.18 | +0.15 | -1.18 | -0.99 |
| variant hrlc | +5.51 | +2.60 | +4.27 | +1.27 | +1.77 | +1.51 |
| variant lrlc | -6.23 | -7.19 | -6.44 | -5.65 | -2.62 | -2.27 |
| extresist tolerance 1 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 |

Delay and slew alone, after the change:

| delay | buf_8 | mux4_1 | a2111oi_2 | fa_1 | inv_1 | nand2_1 |
|---|---|---|---|---|---|---|
| kit netlist against the kit's table | -13.79 | -25.06 | -16.02 | -18.74 | -3.65 | +4.47 |
| plain layout netlist against the kit netlist | +1.86 | +10.23 | +8.49 | +5.00 | +2.54 | +2.78 |
| extracted capacitance | +4.85 | +20.90 | +8.74 | +17.47 | +2.43 | +3.50 |
| resistance of signal nets | -1.68 | -3.31 | -0.53 | -5.67 | -3.54 | -4.02 |
| resistance of the supply nets | +9.37 | +5.24 | +4.69 | +4.14 | +4.44 | +3.93 |
| full RC against the kit's table | -0.50 | +9.11 | +5.11 | +2.56 | +9.41 | +9.88 |

| slew | buf_8 | mux4_1 | a2111oi_2 | fa_1 | inv_1 | nand2_1 |
|---|---|---|---|---|---|---|
| kit netlist against the kit's table | -17.05 | -11.44 | -17.11 | -9.30 | -4.46 | +2.48 |
| plain layout netlist against the kit netlist | +2.06 | +8.22 | +8.17 | +5.45 | +3.49 | +3.68 |
| extracted capacitance | +2.91 | +8.94 | +6.19 | +9.68 | +2.97 | +5.18 |
| resistance of signal nets | +0.11 | -2.96 | +1.87 | -5.28 | -4.66 | -6.57 |
| resistance of the supply nets | +12.56 | +14.92 | +5.30 | +10.00 | +6.73 | +5.47 |
| full RC against the kit's table | -0.14 | +21.68 | +5.70 | +8.77 | +9.10 | +13.78 |

## Kit medians

Read from signoff's reference report (median of the absolute error over every table entry).

| cell | before | after | decision |
|---|---|---|---|
| buf_8 | 4.08 (commit 84c658c) | 2.41 | written |
| mux4_1 | 20.01 (commit 82cb21c) | 13.60 | left out |
| a2111oi_2 | 17.01 | 5.33 | written |
| fa_1 | 14.70 | 7.05 | written |
| inv_1 | 15.17 | 9.17 | written |
| nand2_1 | 18.52 | 7.55 | written |

Before: `signoff run signoff/edrom.toml --only reference,arcs,logic,liberty` at commit beb424b unless named. After: the same command at commit b6ed92b, with every arcs item of the six cells within bound (226 of 226).

## Coupling of one net by hand

Y of inv_1 against VGND and VPWR, from the locali rules of the nominal ngspice style in the tech file (extract section, locali: sidewall 25.5 aF/um at offset 0.14 um, area 36.99 aF/um2, fringe 40.70 aF/um) and the facing edges of the layout. A facing pair at spacing s couples 25.5 / (s + 0.14) aF per um of length.

| pair | facing edges | sidewall | .ext value |
|---|---|---|---|
| Y to VGND | 0.63 um at 0.17 um (source locali), 0.33 um at 0.17 um (rail), 0.02 um at 0.27 um | 51.82 + 27.15 + 1.24 = 80.21 aF | 99.86 aF |
| Y to VPWR | 0.97 um at 0.17 um (source locali), 0.33 um at 0.17 um (rail) | 79.79 + 27.15 = 106.94 aF | 127.59 aF |

The rest of each .ext value, 19.65 and 20.65 aF, is the coupling through the metal1 rail over 0.33 um of Y's locali and the fringe of Y onto the other net's diffusion, and the full metal1 rules bound the rail's part by 0.33 x (59.50 + 34.70) = 31.1 aF. The sidewall terms alone and the sidewall terms with that bound bracket the .ext values. In the extraction of commit beb424b the netlist put 388.90 aF from Y to VNB against Y's 96.10 aF of substrate capacitance in the .ext file, the difference being exactly Y's four couplings (47.60 + 99.86 + 17.74 + 127.59 aF), which is the double count taken out above.

## Couplings of nets with generated names

Magic's RC netlist holds no coupling capacitor on a net with a generated name (a_27_47), and the extraction up to commit ce73f3f added those couplings to the substrate capacitance of both nets. From commit 5dbef11 every coupling of the .ext file is written between the two nets it joins, each end on the boundary node of its net with the least sum of effective resistance to the net's nodes, weighted by their capacitance to VNB. Couplings written by the change:

| cell | generated to named net | between generated nets | named nets that Magic left out |
|---|---|---|---|
| buf_8 | 5, 2.172 fF | none | none |
| mux4_1 | 86, 4.966 fF | 40, 2.502 fF | 2, 0.35 aF |
| a2111oi_2 | 34, 1.348 fF | 6, 0.105 fF | none |
| fa_1 | 52, 3.938 fF | 21, 0.299 fF | 1, 0.60 aF |
| inv_1 | none | none | none |
| nand2_1 | 3, 11.56 aF | none | none |
| ebufn_4 | 22, 3.642 fF | 5, 0.648 fF | none |
| sdfxtp_1 | 55, 5.246 fF | 44, 3.002 fF | none |

Run: `edrom study kit-offset --cells sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__a2111oi_2 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__mux4_1 --variant split BUILD_SPLIT --variant grounded BUILD_GROUNDED` on 2026-12-23, with the study and the extraction of commit 5dbef11. BUILD_SPLIT holds the extraction of `edrom extract --placement split` at the same commit, and BUILD_GROUNDED the extraction of commit ce73f3f. Each row is the variant against the full netlist of this run, as a median in percent of the kit's table value, and the largest change at one point in percent of the full netlist's value, read from the study's kit_offset.csv.

| variant against the written couplings | buf_8 | mux4_1 | a2111oi_2 | fa_1 | inv_1 | nand2_1 |
|---|---|---|---|---|---|---|
| split over every node, median | +0.01 | -0.00 | -0.00 | +0.00 | +0.00 | +0.00 |
| split over every node, largest at one point | -0.31 | -0.55 | -0.10 | +0.48 | 0.00 | -0.05 |
| grounded, median of delays | -0.99 | +0.88 | +0.45 | -1.51 | +0.00 | +0.01 |
| grounded, median of slews | -1.53 | -1.00 | +0.82 | -1.17 | +0.00 | +0.01 |
| grounded, largest at one point | -10.88 | -10.03 | +3.50 | -11.76 | 0.00 | +1.21 |

The split bounds the effect of the one-node placement: 0.55% at most (0.55 ps, S1 to X cell_rise of mux4_1 at 10 ps and 0.5 fF), against the comparison's bound of the larger of 5% and 2 ps. Grounding the couplings changed single entries by up to 11.8% (fa_1, A to COUT cell_fall at 10 ps and 0.5 fF, 45 ps of 384 ps), so the change is taken and the placement stays on one node per net, which keeps every internal node of every net.

Kit medians, read from signoff's reference report (`signoff run --only reference,arcs,logic,liberty` with the limits of signoff/edrom.limits.toml, each cell characterised from its reduced netlist):

| cell | grounded, at commit b6ed92b | grounded, extraction of commit ce73f3f reduced and characterised at commit 5dbef11 | written, at commit 5dbef11 | decision |
|---|---|---|---|---|
| buf_8 | 2.41 | 2.41 | 3.46 | written |
| mux4_1 | 13.60 | not run | 13.89 | left out |
| a2111oi_2 | 5.33 | 5.33 | 4.58 | written |
| fa_1 | 7.05 | 7.05 | 10.42 | left out |
| inv_1 | 9.17 | 9.17 | 9.17 | written |
| nand2_1 | 7.55 | 7.55 | 7.50 | written |

Every arcs item of the six cells stayed within bound (226 of 226). fa_1 now misses the 10% limit with 1914 of 1932 entries slower than the kit, and is left out and listed in signoff/pending. No bound was changed.
