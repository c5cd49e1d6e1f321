Design review
=============

The design review of the architecture looked for faults in ordinary operation, in limits, errors and mode changes, and in budgets. Rows 1 to 12 come from that review, rows S1 and S2 were seen beside it, rows 13 to 22 were found by runs on the first landed code and by a second reading of the changed plan, rows 23 to 26 by a later reading of the plan and the specification, row 27 by a run of the comparison, rows 28 to 30 by the runs that took four more cells through the method, mapped a design and built the release, rows 31 to 33 by the kit offset study, rows 34 to 36 by the runs of the sparse reduction on generated grids, rows 37 to 43 by the review of the three-state, sequential, study, path and corner parts, whose first two findings were runs on the landed code, rows 44 to 46 by the runs that took ebufn_4 through the method, row 47 by the run that took sdfxtp_1's CLK to Q through it, rows 48 to 50 by the runs of the order study and of the constraint comparison in CI, row 51 by the tests of the regression, row 52 by the SDF check, rows 53 and 54 by the runs at ss and ff, row 55 by a mutation probe of the code, and rows 56 to 61 by runs on kit cells and designs that the project had not used and by a second mutation probe. Each row gives the failing case, its severity, the fix taken into the design, and the test or run that covers it. A row whose covering part has not been built yet says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every net of mux4_1 has so few internal nodes that the Lanczos run spans the whole space, so skipping refinement cannot move an arc (order 0 lies within 0.01 to 0.024 ps of the full netlist).
     - high
     - The unrefined-spectrum fault is kept and its measured shift reported. A second fault skips refinement on a case net with more internal nodes than Lanczos steps and clustered modes, judged by its order-2 port AC response against numpy. ``--order N`` keeps exactly min(N, n - z) poles (row 14).
     - ``--order``: test_order_is_capped_at_the_pole_count. The fault unrefined_spectrum_case is caught by test_refinement_fixes_clustered_ritz_pairs on reduce_cluster, where a Ritz bound of 1e-3 stops Lanczos after 16 steps and refinement makes the pairs exact without a rerun, and by test_written_network_matches_numpy at 1e-9 (nets K of reduce_cluster, D of reduce_missed and both nets of reduce_grid), because Lanczos stops on a Ritz residual bound of 1e-8 and only refinement takes the pairs further. The fault unrefined_spectrum on mux4_1 at order 2 moves no arc by more than 0.026 ps and stands in ``signoff/pending`` (``edrom compare --order 2 --only arcs`` at commit 0053305 with and without the fault's patch).
   * - 2
     - At order 0 buf_8 grows from 216 resistors and 192 capacitors to about 466 and 536, and its transient runs 1.65 times slower than the full netlist.
     - high
     - Every net with internal nodes is replaced by its reduction, whatever its size (row 13). Sizes, negative elements and growth of every net are in the reduction JSON, and the transient times of the full, reduced and plain netlists are measured in one run. A faster realisation of the remainders is a later step of its own.
     - test_net_that_grows_is_still_replaced, test_negative_elements_are_counted and test_grew_compares_nodes_and_elements. Sizes of both netlists: reports/CELL.md of ``edrom compare``. Transient times: benchmarks/transient.md.
   * - 3
     - Without ``select top cell`` before extresist Magic writes capacitors and no resistors, so full and reduced netlists are both capacitance-only and every comparison passes.
     - high
     - The template selects the top cell. The extractor requires extresist's count of extracted nets to equal the net count and every multi-node net to hold resistors.
     - test_extraction_without_resistors, test_magic_log_one_net_short, test_magic_log_without_selection, and test_extract_without_selection, which runs Magic with the selection removed from the template.
   * - 4
     - Netgen counts resistors and capacitors as devices, so the RC netlist never matches the kit netlist.
     - medium
     - Netgen compares the plain LVS netlist written from the same .ext files. The RC netlist is checked against it in Python by merging across resistors and dropping capacitors.
     - test_extract_buf_8 (Magic and Netgen on the kit layout), test_connectivity_swapped, test_connectivity_differs and test_lvs_mismatch.
   * - 5
     - The leave-out rules contradicted each other, and the dropped-C fault on a left-out cell would give signoff's arcs check nothing to fail.
     - high
     - A cell that misses is left out and listed by name with its measured error. Leave-out decisions are committed in config/cells.toml with their run before the library is written, and ``signoff/pending`` is committed, never written by the build. The dropped-C fault runs the project's own comparison on buf_8.
     - test_left_out_cell and test_left_out_cell_is_not_characterised. CI fails on a pending row under an accuracy check (test_row_under_accuracy_check_is_refused). The fault dropped_remainder_c of signoff/edrom.toml makes ``edrom compare`` fail on buf_8: every net loses its total capacitance and A to X is 7.7 ps (12%) fast at 10 ps and 0.5 fF, 41 ps at 5 ns and 0.5 fF (``make check`` at the commit of the comparison).
   * - 6
     - The shifted operator has eigenvalues 1 / (lambda + k), and the plan's lambda = 1/mu + k gave lambda + 2k on every mode.
     - high
     - lambda = 1/nu - k, in decay rates.
     - test_rates_and_residues_match_dense_eigh and test_shift_is_undone_with_the_right_sign, against a dense ``scipy.linalg.eigh(Gcc, Ccc)``.
   * - 7
     - An island joined to the rest of its net only by capacitors makes Gcc singular, and the DC solves for Go and C0 fail or return noise.
     - high
     - Islands are found by a graph search over resistors before any solve, left out of the DC solve for Go, and their capacitive term is added to C0.
     - test_island_term_by_hand (a series capacitance worked by hand), test_island_term_from_the_zero_modes (reduce_cutset and reduce_islands), and test_written_network_matches_numpy on both.
   * - 8
     - The slowest mode of every net decays in about 0.14 ps against 0.85 ps at a = 5, so the f_max order is 0 and arc error against order is simulator noise.
     - high
     - The falling-error gate and the regression use the numpy port AC error out to each net's fastest mode. Arc error per order is reported with its ngspice repeatability floor. The f_max order is reported as it is.
     - test_f_max_keeps_a_mode_just_under_the_limit on reduce_pole. The f_max order of every brief cell is in its reduction JSON (0 on all six in the run of this change). The order study's monotone check, break frequencies and arc error against its floor: tests/test_order.py, and reports/order_study.md.
   * - 9
     - Six cells with screening, grid refinement, bisection, the order study, comparison and fault rebuilds take 2.5 to 10 hours on 2 cores.
     - high
     - CI builds a fixed sample. The full library is built by ``make release`` outside CI. Side states are screened, added index points are capped at three per axis, and every stage counts its transients before it runs and stops over its limit.
     - test_limit_just_over_stops_before_any_run and test_three_points_per_axis. The wall time of ``.ci/run`` is measured with each change.
   * - 10
     - Setup and hold bisection with one process per step costs 1,500 to 3,000 model loads on sdfxtp_1.
     - medium
     - The bisection runs inside one ngspice process with ``alterparam`` and ``reset``.
     - test_setup_and_hold_of_a_sampling_switch and test_high_pulse_of_a_sampling_switch (one process per point, worked by hand). sdfxtp_1's 228 bisections took 6,458 transients in 2,138 s on 6 cores at commit 09aff43.
   * - 11
     - Port AC decks loaded the MOSFET models for nothing.
     - low
     - AC decks hold one net's RC network and no model library.
     - ``edrom compare`` writes one AC deck per net from the ac.sp template with no model library (test_single_rc_against_its_hand_worked_admittance).
   * - 12
     - Yosys cannot map with the six brief cells alone. Measured on subsets of the kit's cells, ABC maps the adder-select design only with a buffer, an inverter and a two-input gate, refuses a library of two cell classes, and crashes (signal 11) when the library has no buffer.
     - high
     - The library grows by inv_1 and nand2_1, which join buf_8 and are extracted, reduced, compared and characterised by the same method. The mapping check of ``edrom map`` maps onto the written library alone, requires every mapped cell to be a library cell, proves the mapped netlist equal to the RTL with a SAT miter, and requires an OpenSTA path report with no warning or error.
     - test_adder_select_maps_onto_the_library_alone, test_cell_outside_the_library_fails, test_library_that_yosys_cannot_read_fails, test_netlist_unequal_to_the_rtl_is_not_proved and the path report cases. ``edrom map`` in ``make check`` maps the design onto buf_8, inv_1 and nand2_1 (18 inv_1 and 35 nand2_1).
   * - S1
     - The kit's index grids differ between corners.
     - medium
     - Each corner reads its own grid from the kit Liberty of that corner.
     - Each corner's grid is read from its own kit Liberty (test_kit_header, test_kit_fmax_and_area). A second corner is not built yet (pending).
   * - S2
     - signoff does not state its three-state disable definition, and the kit's disable tables are load-independent and negative at 1.5 ns.
     - medium
     - signoff simulates no three_state_disable entry (its arcs check notes them as not simulated), so the project's definition is compared with the kit's disable tables, and reduced against full covers it like every arc.
     - The ebufn_4 run of the leave-out decision in config/cells.toml: cell_rise (0 to Z) is 54.6 ps against the kit's 47.6 to 47.8 ps at 0.01 ns and 134.7 against 152.0 ps at 1.5 ns, cell_fall (1 to Z) 35.8 against 41.4 to 42.1 ps at 0.01 ns and -78.4 against -94.4 to -70.5 ps at 1.5 ns, a median of 9.6% and 10.8% over the kit's 49 entries of each. reports/sky130_fd_sc_hd__ebufn_4.md for reduced against full.
   * - 13
     - The size rule kept every net of buf_8 unreduced at the f_max order and at orders 1 to 8, and every net of mux4_1 from order 4 on, so the Liberty, sign-off and the comparison measured the extracted netlist against itself.
     - high
     - Every net with internal nodes is replaced by its reduction. The reduction JSON gives per net the sizes before and after, the negative resistors and capacitors and whether the net grew, and ``edrom reduce`` prints the totals and the nets that grew.
     - test_reduced_buf_8_holds_no_extracted_internal_node and test_reduced_buf_8_nets_match_numpy (buf_8 extracted by Magic, reduced at the f_max order), test_net_that_grows_is_still_replaced. Sizes of every cell: the reduce stage of ``make check``.
   * - 14
     - Each island's zero mode took a slot of ``--order N``, so a net with four islands got no pole at orders 0 to 2.
     - medium
     - The island indicator vectors are the zero modes. They are taken directly, the Lanczos vectors are kept C-orthogonal to them, and ``--order N`` keeps exactly min(N, n - z) poles.
     - test_islands_take_no_slot_of_the_order (reduce_islands, three islands: one pole at order 1, two at order 2), test_repeated_zero_modes_stay_orthonormal, and test_written_network_matches_numpy on reduce_islands.
   * - 15
     - Refinement stopped valid nets with "converged onto a mode already found" when the Krylov space had missed a mode.
     - high
     - A refined vector that lands on a found mode, or an inertia count that shows a mode under the last one found, repeats the Lanczos run with twice the steps. Only a run of n - z steps that still misses a mode, or a mode that does not converge, stops the net.
     - test_rerun_finds_the_mode_that_the_first_run_missed on reduce_missed (nets K and D, each stopped early by a loose Ritz bound and found again by the inertia count), test_mode_found_twice_fails for a duplicate, the fault no_lanczos_rerun of signoff/edrom.toml, which removes the rerun in a patched copy, and test_mode_still_missing_at_full_steps_fails.
   * - 16
     - Dense steps made the reduction cubic in the net size (69.5 s at 5,000 nodes, no result at 10,000).
     - high
     - Sparse factorisations throughout, with a benchmark of time against size. Nodes without capacitance are eliminated group by group, Ccc has one L D L' factor from SuperLU in symmetric mode with no row exchange, Lanczos applies one sparse LU of Gcc + k Ccc, refinement factors the shifted network at each step, and each inertia count reads the pivots of Gcc - sigma Ccc.
     - ``make bench-reduction`` at commit 28b3850 (benchmarks/reduction.md): grids of 1,000, 5,000 and 10,000 nodes at orders 0, 10 and 20, 10,000 nodes at order 20 in 1.12 s with 20 MB of growth, fitted exponents 0.91, 0.85 and 0.94, every model's Go, C0 and port AC checked against a sparse solve of the full net. test_sparse_path_matches_numpy (rates, Go and C0 at orders 0, 2 and 10) and test_written_network_matches_numpy (the written Y(s) at orders 0, 1, 2, 10 and 100), each within 1e-9 of eigh of the dense network on every case net and on the two nets of reduce_grid, tests/test_sparse.py for the factors, and benchmarks/cells.md for the six brief cells against the dense reduction.
   * - 17
     - A node without a capacitor to VNB whose only capacitor goes to an island made Ccc singular, and a valid net was rejected.
     - medium
     - The common mode of a group of states tied by capacitors to each other and to no boundary node or VNB holds no charge, and is eliminated like a capacitance-free node. A net that still has a singular Ccc stops with an error naming the file, the cell, the net and the nodes.
     - test_common_mode_without_charge_is_eliminated, test_common_mode_on_islands_moves_the_island_vectors and test_written_network_matches_numpy on reduce_common (orders 0, 1, 2 and full), test_pair_tied_by_a_capacitor_is_valid, test_cancelled_capacitance_is_named and test_group_that_floats_as_a_whole_fails.
   * - 18
     - Most extracted cells will miss the kit median (two combinational cells at 14% and 22%, mux4_1 at 15 to 20%). At commit beb424b a2111oi_2 measured 17.01%, fa_1 14.70%, inv_1 15.17%, nand2_1 18.52% and mux4_1 20.01%, every entry or nearly every entry slower than the kit.
     - high
     - The kit offset study (``edrom study kit-offset``) splits the offset into steps and measures alternatives of the extraction. It found two faults that hold for every cell, rows 31 and 32, and both were fixed in the extractor. No bound was changed. A cell that still misses is left out by name.
     - The kit offset report, from the study before and after the change. ``signoff run signoff/edrom.toml --only reference,arcs,logic,liberty`` at commit b6ed92b: buf_8 2.41%, a2111oi_2 5.33%, fa_1 7.05%, inv_1 9.17%, nand2_1 7.55% (written) and mux4_1 13.60% (left out, in ``signoff/pending``).
   * - 19
     - One transient limit of 400 per cell refuses ordinary cells (1,432 and 1,816 counted).
     - low
     - Each cell has its own limit with headroom over its counted need, and CI holds one limit on the sum over its sample.
     - Limits per cell and stage in config/cells.toml, each beside the run that counted it: test_limits_per_cell_and_over_the_sample, test_garbled_limits_fail, test_sum_over_the_sample_is_checked_before_any_run (357 and 358) and test_compare_budget_just_over_stops_before_any_run (27 and 28).
   * - 20
     - Without refinement, rail nets of mux4_1's shape left an indefinite remainder C in one case of ten, and nothing stopped the active reduced net.
     - high
     - Synthesis stops a net whose capacitance outside the poles (the remainder C) or whose Go has an eigenvalue below -1e-9 of its largest, naming the file, the cell, the net and the eigenvalue. The conductance left for the resistors between ports after the stars' own DC admittance is not checked, because it is indefinite for exact modes on ordinary nets (net A of reduce_ladder at order 1, and net A2 of a2111oi_2 with a least eigenvalue of -1.6 mS in ``edrom reduce --cells a2111oi_2 --order 1``) while the written net is exactly the truncated model. Whether the unrefined-spectrum fault moves an arc of mux4_1 is measured with the comparison.
     - test_remainder_just_inside_the_passivity_limit and test_remainder_just_past_the_passivity_limit on reduce_passive (-0.99e-9 and -1.01e-9, worked by hand), test_passivity_error_names_the_file_and_cell, test_indefinite_branches_between_ports_are_not_a_passivity_failure. Skipping refinement on mux4_1 at order 2 left every remainder semidefinite and moved no arc by more than 0.026 ps (at commit 0053305), so the fault unrefined_spectrum is not caught and stands in ``signoff/pending``.
   * - 21
     - A shift far above the wanted rates and repeated zero modes drove a 10,000-node grid to 384 and 512 Lanczos steps where 12 and 32 were planned.
     - high
     - The zero modes are taken from the island vectors and Lanczos stays C-orthogonal to them. The shift comes from the wanted band, and Lanczos stops on the Ritz residual bound.
     - Zero modes: test_repeated_zero_modes_stay_orthonormal (three steps for five states with two islands). Shift: test_shift_is_the_slowest_elmore_rate_by_hand and test_shift_of_f_max_mode_is_the_cut. Stop: test_lanczos_stops_on_the_residual_bound. Counts: test_inertia_around_two_close_rates (both orders), test_inertia_just_below_and_just_above_a_rate, test_shift_on_a_rate_is_undecided and test_f_max_cut_on_a_rate_moves_up. The 10,000-node grid takes 10 Lanczos steps per net at order 0 and 55 and 57 at order 20 (benchmarks/reduction.md).
   * - 22
     - The plan asked for a reduced netlist no slower than the full one, and its own figures (1.24 and 1.09 times the full netlist) miss that.
     - medium
     - The ratio is reported, not held as a CI limit, and is the goal of a later sparse realisation.
     - benchmarks/transient.md, from one run of the benchmark on buf_8 and mux4_1.
   * - 23
     - A slew axis with four intervals that miss by more than the bound gets three added points, and the fourth interval was only listed, so the cell was written with a known interpolation error that the comparison's off-grid points never read.
     - high
     - The characterise stage writes no Liberty for a cell whose tables still miss a log midpoint or a grid-cell centre by more than the bound after refinement, and fails naming every such miss, worst first. The cell must then be left out in config/cells.toml with its error.
     - test_fourth_interval_over_the_bound_writes_no_table, test_miss_within_the_bound_is_written (0.99 and 1.0 of the bound), test_misses_over_the_bound_are_named_worst_first (both orders), test_cell_over_the_bound_fails_the_stage, and test_stand_in_csv, whose RC stand-in misses by up to 1.82 of the bound and is not written.
   * - 24
     - Setup, hold and pulse width were never compared between reduced and full netlists, so a reduction error that moves setup for D by 15 ps while CLK to Q stays within 2 ps would pass every row.
     - high
     - The comparison bisects both netlists at the same grid points and holds each constraint to the larger of 5% and 2 ps.
     - test_points_of_a_pulse_width_table. ``make release`` at commit a6efe1d compared sdfxtp_1's constraints on both netlists, 0 items out of bound, worst 0.0735 of the bound. ``make check`` bisects each constraint at its index centre in the first side state of each table (row 50).
   * - 25
     - A release cell outside the CI sample whose arcs drift out of bound after its leave-out decision was taken would still be written by ``make release``, which reads only the per-cell Liberty and the committed decisions.
     - high
     - ``make release`` compares every cell that it writes, and stops before writing when a comparison is missing, was made from other netlists, or is out of bound for a cell that is not left out.
     - tests/test_release.py, and the comparison of every written cell in ``make release`` at commit a6efe1d.
   * - 26
     - On two modes of nearly equal rate (100 ohm, 10 kohm and 100 ohm in series with 1 fF at each inner node) an exact reduction has an entry-relative Y12 error of 3.7 times the entry at order 0 and 71 times at order 1, so a gate that the error must not rise fails a correct reduction.
     - medium
     - Already in the plan: the study divides each entry error by the larger of the entry and the geometric mean of its two diagonal terms.
     - test_two_modes_of_nearly_equal_rate_fall_by_the_diagonal_scale on order_equal_modes (the transfer entry's own relative error 3.69 and 71.4 at orders 0 and 1, the scaled error falling from 1.0 to 0.49 and to rounding at order 2).
   * - 27
     - Magic writes the coupling capacitors of a cell in another order and with other names on every run, so the extracted netlist, and every result cached under its hash, changed with each extraction.
     - low
     - The extractor writes the capacitors in one order, sorted by their ends and value, and numbers them afresh.
     - test_capacitors_in_one_order_whatever_magic_wrote, and three extractions of mux4_1 with one hash.
   * - 28
     - fa_1 has two outputs, and the deck of the A to COUT arc left SUM unconnected, which the check for undriven ports refused.
     - medium
     - Outputs that a deck does not measure stay open, as unloaded outputs. Inputs still must be driven.
     - test_other_output_of_a_two_output_cell_stays_open, and fa_1 characterised with 6,270 transients.
   * - 29
     - Yosys keeps the libraries that ``abc -liberty`` merges in a cache under the temp folder, and a library rewritten at the same path was mapped from the stale entry (a library without nor2_1 gave a netlist of nor2_1 cells).
     - high
     - The mapping script turns the cache off, so every run reads the library file.
     - test_library_rewritten_at_the_same_path_is_read_again, and the planted fault library_cache. The cache served the stale entry only when the rewritten file kept its time stamp (a rewrite within one tick of the file system clock), so a run under load let the fault through once, and the test now gives the rewritten file the first one's time stamp.
   * - 30
     - A release written from per-cell Liberty and comparisons of netlists that were built again since would judge one netlist and ship another.
     - high
     - Characterisation and comparison record the SHA-256 of the netlists they read. ``edrom write --release`` refuses a cell without a ``written = true`` decision, whose records name other netlists, whose comparison left out the port AC or the arcs, or that has an item out of bound.
     - tests/test_release.py.
   * - 31
     - extresist gives every node a share of its net's coupling, and ext2spice writes that share to VNB beside the coupling capacitors, so each coupling is counted twice on nets with labels (in the extraction of commit beb424b, Y of inv_1 has 96.10 aF to the substrate in the .ext file and 388.90 aF to VNB in the netlist, the difference being its four couplings). Nets with generated names lose their substrate capacitance instead (a_27_47 of buf_8, 560.45 aF).
     - high
     - The extractor sets each net's capacitance to VNB to its substrate capacitance in the .ext file plus its coupling to nets that hold no coupling capacitor in the netlist, spread over the net's capacitors to VNB in their proportions. Written couplings must agree with the .ext file.
     - test_substrate_capacitance_counted_once, test_coupling_missing_from_the_netlist_goes_to_the_substrate_on_both_sides, test_coupling_that_differs_from_the_ext_file_fails and the garbled .ext cases. Its median change on each cell is in the kit offset report.
   * - 32
     - The extracted netlist holds the diffusion and contact resistance from each source and drain to its contact, and the device model adds its own, rsh times nrd and nrs, which default to 0.14 / w and are not passed by the netlist (at the drain of the nfet of inv_1, 152.9 ohm in the extraction of commit beb424b, through the diffusion and two contact cuts, against 125.0 ohm in the model, rsh = 89.1 / w + 443.5 ohm per square times nrd = 0.14 / w at w = 0.65).
     - high
     - Devices of the RC netlist carry nrd=0 nrs=0, so the resistance is held once, by the extraction, which follows each layout's diffusions and contact cuts. The plain LVS netlist is left as Magic writes it.
     - test_model_resistance_switched_off_on_every_device, test_derived_netlists, and the study's alternative on every cell (kit offset report).
   * - 33
     - The substrate capacitance of row 31 was summed in the order in which Magic lists the capacitors, which changes from run to run, so the last digits of the extracted netlist and every hash of it changed between extractions of buf_8.
     - low
     - Every sum of capacitance is taken in exact rounding (math.fsum), so it does not depend on the order.
     - test_substrate_capacitance_does_not_hang_on_the_order_of_the_capacitors, and five extractions of buf_8 and mux4_1 with one hash each.
   * - 34
     - Lanczos took the island directions out of each new vector before the basis, not with it, so their rounding grew under the shifted operator, which magnifies them most, and turned into spurious Ritz pairs. Net P of reduce_grid stopped at order 30 with a mode converged onto one already found after 124 steps on 124 modes, and at order 60 after the shift moved to the wanted band.
     - high
     - The island vectors lead the Lanczos basis, so each new vector is orthogonalised against both at once.
     - test_island_modes_stay_out_of_a_long_lanczos_run (nets P and Q of reduce_grid at order 60 against eigh, and the Lanczos vectors C-orthogonal to the zero modes within 1e-9).
   * - 35
     - A net whose kept modes take up its whole capacitance leaves a remainder C of rounding only (net VNB of reduce_ladder at order 1 with unrefined pairs: one eigenvalue, -1.2e-32 F), and the passivity check, relative to the remainder's own largest eigenvalue, stopped the net.
     - medium
     - A remainder eigenvalue fails when it is below -1e-9 of the remainder's largest and also below minus eight ulps of the model's largest entry, which is the rounding of the model itself.
     - test_rounding_remainder_is_not_a_passivity_failure (0.99 and 1.01 of the rounding limit, and each of the two limits the larger one), with the passivity cases of row 20 unchanged.
   * - 36
     - The Lanczos basis was allocated for every step up to the pole count, an n by n array (161 MB on a 4,492-state net of the 10,000-node grid), so memory grew with the square of the net size.
     - medium
     - The basis starts at 2q + 4 columns and doubles when it is full.
     - test_lanczos_basis_grows_with_the_steps_not_the_states (traced peak under a quarter of n by n on a 2,000-node grid), and the growth column of benchmarks/reduction.md.
   * - 37
     - Magic's RC netlist holds no coupling capacitor on a net with a generated name, and the extractor added those couplings to the substrate capacitance of both nets, so their Miller effect was lost. In mux4_1 86 couplings between a generated and a named net (4.97 fF) and 40 between two generated nets (2.50 fF) were grounded, among them S0 to a_247_21 (400 aF).
     - high
     - Every coupling of the .ext file is written once between the two nets it joins. Magic's own couplings of named nets stay as written, and each coupling that Magic does not write is one capacitor between one boundary node of each net (row 39). Every net's capacitance to VNB is its substrate capacitance, and every coupling and every net's capacitance to VNB of the written netlist are checked against the .ext file.
     - test_coupling_of_a_generated_net_is_written_between_the_centres on extract_coupled (coupling, placement and substrate capacitance worked by hand), test_centre_moves_with_the_resistance_in_both_orders, test_written_couplings_are_checked_on_every_net (0.99 and 1.01 of the limit), test_coupling_and_substrate_missing_after_placement_are_named and test_net_of_the_ext_file_missing_from_the_netlist_fails. The change of every cell against the grounded couplings and the kit medians after it: the kit offset report, section Couplings of nets with generated names.
   * - 38
     - From order 2 on a star can hold a resistor to VNB, and the reduced netlist, read back by resistive connectivity, joined its net to VNB and was refused (``edrom compare --cells a2111oi_2 --order 2 --only ac`` stopped on RA2__11 A2__s2 VNB). Such resistors appear from order 2 in a2111oi_2, 3 in ebufn_4 and sdfxtp_1, 4 in fa_1 and 12 in buf_8.
     - high
     - A reduced netlist is read back by its own net map, the JSON beside it and the NET__ prefix of every element and star node. An element that the map cannot place, or a missing or garbled JSON, stops the stage, and an extracted netlist is still refused when a resistor joins two nets.
     - test_star_to_vnb_reads_back_by_the_net_map on reduce_star_gate (order 2, RA__11 A__s2 VNB, against the numpy model at 1e-9, with the resistor in both orders), test_element_that_the_net_map_cannot_place_fails, test_garbled_reduction_report_fails, test_reduced_netlist_read_as_an_extraction_is_refused and test_partition_of_an_extraction_refuses_a_resistor_between_nets. ``edrom compare --order N --only ac`` on the six brief cells at orders 0, 1, 2, 3, 4, 6, 8, 12 and 16 read back all 54 netlists with no item out of bound.
   * - 39
     - Splitting a coupling over every node of both nets makes every node that touches it a boundary node. a_27_47 of buf_8 couples to five nets, so buf_8 would keep none of its 100 internal nodes, every order would write the extracted netlist back, and the port AC error would be exactly zero.
     - high
     - Each end of a written coupling is placed on the boundary node of its net with the least sum of effective resistance to the net's nodes, each weighted by its capacitance to VNB. That node is already a port of the net's multiport, so the reduction keeps every internal node. The split is written only by ``edrom extract --placement split``, to bound the placement's effect.
     - test_extract_buf_8 (Magic on the kit layout: five couplings written and internal nodes kept on A, VGND, VPWR, X and a_27_47), test_placed_coupling_makes_no_new_boundary_node, test_equal_centres_are_told_apart_by_name and test_coupling_split_over_every_node. The split against the placement: the kit offset report, section Couplings of nets with generated names.
   * - 40
     - The kit indexes every Z table of ebufn_4 by the whole net capacitance, its own pin capacitance (0.0052039 pF) included, and a deck that loads Z with the index value runs 31% slow in cell_rise and 90% in rise_transition at the first point.
     - high
     - The Z deck loads the index value less the Z capacitance that the library writes, and an index value below it stops the cell. OpenSTA adds the written capacitance to an unloaded Z (``report_net``). signoff's convention differs (row 45).
     - test_enable_through_an_rc_behind_an_ideal_switch, which the fault z_load_whole_index (Z loaded with the whole index value) makes fail, test_index_just_below_the_output_capacitance_stops_the_cell, test_opensta_adds_the_written_capacitance_of_z and test_opensta_reads_an_ebufn_4_library.
   * - 41
     - One resistive pull cannot serve the enable and the disable arc of a three-state output (an enabled Z crosses 80% only with a pull above 19 kOhm, and such a pull makes a 10% disable swing take 0.57 to 12 ns against the kit's 41 to 48 ps).
     - high
     - The enable deck presets Z through a pull that a switch opens at the TE_B edge. The disable deck holds Z at mid-rail and measures the driver's current falling to 10%, with zero scalar transitions.
     - test_enable_deck_opens_the_pull_at_the_start_of_the_ramp, test_enable_through_an_rc_behind_an_ideal_switch, test_disable_through_a_driver_that_fades_with_te_b (worked by hand) and test_disable_whose_current_never_falls_names_the_arc. The disable tables against the kit's: row S2.
   * - 42
     - At CLK slews of 0.5 and 1.5 ns no full-swing pulse is narrower than the ramp time, which the cell passes, so min_pulse_width cannot fail and a check 30% short still switches Q.
     - high
     - Both bracket ends are run first. Where the shortest full-swing pulse passes, the entry is the ramp time, marked ramp-limited, and the second computation runs at the fastest clock slew.
     - test_low_pulse_of_an_ideal_master_is_ramp_limited, test_window_whose_failing_end_passes_names_pin_edge_and_point and test_window_whose_passing_end_fails_stops. On sdfxtp_1 at commit 09aff43 signoff's pulse items pass at CLK 10 ps.
   * - 43
     - 51 of the kit's 54 hold entries of sdfxtp_1 are negative and some are a few ps, where 30% of the found time lies inside one 0.5 ps bisection step.
     - medium
     - The check moves the data edge toward violation by the larger of 30% of the magnitude and 10 ps, judged by the same 10% push-out, where the constraint is largest.
     - test_second_computation_moves_by_the_larger_of_30_percent_and_10_ps and test_second_computation_at_the_found_time_and_toward_violation. On sdfxtp_1 at commit 09aff43 every table's second computation held, and signoff's setup and hold items pass.
   * - 44
     - The extracted ebufn_4 has 7.62 fF at Z with the driver off (charge over swing at the centre slew, 4.67 fF at 0.01 ns and 8.44 fF at 1.5 ns on the full netlist), more than the kit's first Z index value of 5.7039 fF, so loading the kit's index less the written capacitance would put -1.92 fF on Z at the first load.
     - high
     - Z's index is the index_2 of the kit's power tables of Z, the loads that the kit ran, plus the written capacitance, as the kit builds its own (0.0005 plus 0.0052039 pF). The decks load exactly the kit's loads, and signoff's reference check compares the tables with the kit's at the same whole net capacitance.
     - test_loads_are_the_index_of_the_power_tables, test_output_without_power_tables, test_power_tables_with_two_load_indices and test_enable_through_an_rc_behind_an_ideal_switch. The ebufn_4 run of the leave-out decision in config/cells.toml (index from 0.008124033 pF).
   * - 45
     - signoff's arcs check loads Z with the whole index value on top of Z's own capacitance. At A to Z rise, 0.01 ns and 18.11 fF its ngspice gives 181.3 ps against the table's 143.1 ps. The project's deck on the full netlist gives 181.2 ps with 18.11 fF on Z and 143.1 ps with 18.11 less 7.62 fF, so the load alone accounts for the difference.
     - medium
     - The project keeps its definition. A missed delay or slew cannot be pending, so ebufn_4 is left out of the written library and listed by name in signoff/pending under a reason that starts with 'tool:', and the comparison of reduced against full on the project's decks stands in for signoff's items.
     - test_tool_reason_does_not_lift_an_accuracy_check. The second simulation: the project's A to Z and enable decks at signoff's points with the whole index value as the load, in the ebufn_4 run of the leave-out decision in config/cells.toml.
   * - 46
     - A disable delay is read off a branch current, which the step control does not bound. With the step of the other decks (a tenth of the ramp) it read 338.7 ps against 333.3 ps worked by hand at 1 ns on a stand-in whose driver fades linearly with TE_B.
     - medium
     - The disable deck steps at a hundredth of the ramp.
     - test_disable_through_a_driver_that_fades_with_te_b (within 0.1% at 0.1 and 1 ns).
   * - 47
     - The eight side states of sdfxtp_1's CLK to Q (every assignment of D, SCD and SCE) lie within a quarter of the bound of the slowest at every screened point (291.5 to 291.7 ps falling and 265.9 to 266.1 ps rising at 0.01 ns and 0.5 fF on the full netlist), so the screen keeps all eight, and the clock arc costs 1,400 transients where one state per edge of Q would cost about 350.
     - low
     - None to the rule: a state that cannot be told from the slowest by a quarter of the bound is kept, so the tables are the slowest state wherever the states part. The cost is counted against the stage limit in config/cells.toml, and sdfxtp_1 is built outside CI (295 s on 6 cores for the 1,400 transients).
     - test_stand_in_flip_flop_tables (a stand-in whose states are equal keeps all eight) and test_screen_of_two_clock_states_in_both_orders. The sdfxtp_1 run named in signoff/pending.
   * - 48
     - The arc error of buf_8 at the grid corners rises with order while its port AC error falls: 0.00315 of the bound at order 0, 0.0057 at 1, 0.00638 at 2 and 3, 0.00716 at 4 and 0.00725 at 6, against a floor of 1e-5 between the two element orders of the full netlist.
     - low
     - None to the method: the study reports the arc error as measured and lists each rise above the floor as a miss by name, and the port AC error, which has no simulator noise, carries the monotone check. The errors stay below 1% of the bound at every order.
     - test_arc_rise_above_its_own_floor_is_a_miss. ``edrom study order`` in ``make check`` prints the four misses, and reports/order_study.md gives them.
   * - 49
     - Swept to each net's fastest mode, the supply nets of sdfxtp_1 reach 3e17 Hz (a decay rate of 2.1e18/s on VPWR), where the net solved with its nodes in reverse order already differs by 1.4e-12 of the entry scale, so a fixed floor of 1e-13 would fail a flat error.
     - medium
     - Each net's rounding floor is the larger of 1e-13 and the error between the net and itself with its nodes in reverse order, and a rise of no more than twice the floor is flat.
     - test_error_flat_within_the_rounding_floor_passes (just inside and just past twice the floor) and test_error_rising_by_one_part_in_a_thousand_fails.
   * - 50
     - Bisected at the index centre, the 14 constraint entries of sdfxtp_1 are equal on both netlists to the last digit (both bisections end on the same 0.5 ps step), so the comparison in CI finds a difference only when it moves a bisection by a step, where ``make release`` found up to 0.0735 of the bound at the grid corners.
     - low
     - None: CI bisects the centre alone because every point and side state takes about an hour on 2 cores (616 transients in 207 s on 2 cores for the centre), and ``make release`` bisects them all and refuses a comparison that stopped at the centre.
     - test_centre_slice_bisects_the_first_side_state_of_each_table_at_the_index_centre and test_constraints_compared_at_the_centre_alone_or_unsaid_are_refused.
   * - 51
     - On pools drawn from the regression's own model with 0.05 decade of normal noise on every point and no planted outlier, three scaled median absolute deviations flag a clean cell in 22, 19 and 24 of 100 pools of 8, 12 and 16 cells, and a cell planted 2 decades off is the only one flagged in 78, 83 and 88 of 100, because the cell-level features take up most of each cell's offset and a median absolute deviation of a few cells is itself noisy.
     - medium
     - None to the rule, which the findings apply as given: a flag is a score to be read with the cell's residuals, not a gate, and it fails nothing. The report gives each cell's median residual and its distance in scaled deviations.
     - test_planted_outlier_is_found_in_both_orders_of_the_pool and test_pool_without_an_outlier_flags_none on a pool of 12 cells from seed 0, test_outlier_just_inside_and_just_past_three_deviations. The rates are from 100 seeds of the same generator.
   * - 52
     - OpenSTA writes an IOPATH as a min and a max value, which part where a min path brings the instance's input another slew (on the inverter driving the nand2 of the SDF chain case, 0.071 against 0.081 ns of rising slew at the nand2's output), so a reader that needs all three values equal fails on the adder's SDF.
     - medium
     - The SDF reader takes the max value, and the second computation compares it with the table at the slew of OpenSTA's max path through the instance. A max below the min fails.
     - test_iopath_of_unequal_min_and_max_is_its_max and test_iopaths_refuses_a_timescale_or_a_triple. ``edrom paths`` on the adder mapped onto the sample library compares four IOPATH delays of one nand2_1 within 0.003% of the tables.
   * - 53
     - At ff the kit's index of buf_8 reaches 5 ns of input slew, where X rises past its far threshold before A reaches 50%. Every transient stopped once its output was past the far threshold, so the run ended before the delay's trigger and the measurement failed at 4.97 ns of ramp and 0.5 fF.
     - high
     - A transient ends only once its ramp is over and its output is past the far threshold, and a delay may be negative.
     - test_output_that_crosses_before_its_input_gives_a_negative_delay on a stand-in that switches at a quarter of the swing (-0.25 and +0.25 of the ramp), which fails with the earlier stop. The ff run of the decisions in config/cells.toml.
   * - 54
     - Against the kit's tables the cells are faster at ss and slower at ff: buf_8 has 33 of 360 entries slower than the kit at ss (kit median 12.48%), and a2111oi_2 1759 of 1760 at ff (23.1%), while signoff's own ngspice runs with the same model sections agree with the written tables (arcs items 81 of 81 at ss and 45 of 45 at ff).
     - medium
     - None to the method: the kit's tables of these corners are not what the kit's models give on the extracted cells, so the cells that miss are left out at their corner with their medians, and ff, where every cell misses, is left out of the release. The corner is not marked unlike the kit, because the offset is measured and not explained yet.
     - The ss and ff decisions in config/cells.toml, and the rows of signoff/pending.

   * - 55
     - Of 30 one-line mutations of the code (seed 20261223, commit ce73f3f), five changed behaviour that no test saw: compare_ac read the reduced side of a second net from the wrong run, the pin capacitance decks loaded another index_2 value than the centre one, a read-back error on a cell's first line lost the cell file it came from, the kit Liberty reader took a cell without pins, and a window ten times wider for two decay rates to count as one mode put the inertia count's cut below a mode missed beside a close one, so Lanczos was not run again.
     - medium
     - A case for each, written against the code as it stood, and each mutation kept as a planted fault in signoff/faults.toml, so that every sign-off run applies it and requires its case to fail.
     - test_port_ac_of_two_nets_is_kept_apart (a miss on either net), test_pin_capacitance_deck_loads_the_centre_of_index_2 (7-point grid), test_library_that_does_not_read_back_on_a_cell_line (either cell garbled), test_cell_without_pins and test_rerun_finds_the_slower_of_a_close_pair (modes 2e-8 apart), with the faults ac_column, pin_load_off_centre, origin_first_line, cell_without_pins and same_tenfold.
   * - 56
     - o21ai_2's net a_112_297 has resistors, internal nodes and no capacitance to VNB (its node line in the .ext file carries 0), so both netlists total 0 F on it, and ``edrom compare`` stopped with "total capacitance 0 F against 0 F, inf relative" while its worst arc stood at 0.0123 of the bound. 15 of the 368 hd layouts that the extractor takes have such a net, in the extraction of every hd layout of row 61.
     - medium
     - The extraction writes the nets that the .ext file gives no substrate capacitance in its JSON, and two zero totals agree only on such a net. The relative miss is taken against the larger total, so zero against a non-zero total misses in either order. A missing or garbled list stops the comparison.
     - test_zero_totals_agree_on_a_net_without_substrate_capacitance, test_zero_totals_on_a_net_that_the_extraction_did_not_list_miss, test_zero_total_against_one_of_a_hundredth_of_an_attofarad_misses (both orders), test_garbled_total_capacitance_misses, test_net_without_capacitance_through_the_port_ac and test_nets_without_substrate_capacitance_are_listed. ``edrom extract``, ``reduce`` and ``compare`` on o21ai_2 with a configuration that adds it: 0 items out of bound.
   * - 57
     - On a design whose worst max path is false by function, ``edrom paths`` failed with "every max path is false" although the next paths were true.
     - medium
     - Up to ``paths.per_kind`` paths of each of the four kinds are taken in OpenSTA's order. A false one is named in the report and the next is tried, and the check fails only when every path tried of a kind is false, saying how many were tried.
     - test_false_worst_path_gives_way_to_the_next_true_one (tests/cases/paths_false_worst.v, path 2 of each kind compared), test_paths_all_false_within_the_count_fail_naming_it (tests/cases/paths_all_false.v) and test_true_path_just_within_or_just_past_the_count.
   * - 58
     - After a failed map ("cells outside the library: $_DFFE_PP_"), ``edrom paths`` read the mapped netlist of an earlier run and stopped on a parse error that did not name the map.
     - low
     - ``edrom map`` clears its folder first, removes the netlist when it fails, and writes map_done.json (the top and the SHA-256 of mapped.v) last. ``edrom paths`` refuses without a mark of the same top that matches mapped.v.
     - test_paths_refuse_the_netlist_of_a_failed_map (tests/cases/map_register.v), test_paths_refuse_a_netlist_without_the_mark_of_its_map, test_failed_map_leaves_its_logs_and_no_netlist and test_only_the_netlist_of_a_passed_map_is_taken.
   * - 59
     - The path decks loaded a side fan-out with its pin's capacitance, where OpenSTA takes rise_capacitance on a rising net and fall_capacitance on a falling one (2.257 and 2.084 fF against 2.171 fF on inv_1's A in the written library).
     - low
     - Each side load is taken for the edge of its net, and capacitance only where the pin has neither edge value. A pin with one edge value, none, or a value that is not a number or is negative stops the check.
     - test_side_load_takes_the_capacitance_of_its_net_edge_as_opensta (tests/cases/paths_fanout.v, against OpenSTA's report_net range and the driver's cap in its path report), test_pin_without_edge_values_falls_back_to_its_capacitance and test_garbled_edge_capacitance_fails_on_either_edge.
   * - 60
     - Of 30 one-line mutations of the code (seed 20261224), four changed behaviour that no test saw: study_cell's limit with the corner and cell swapped, misses listed least first, another scale of the median absolute deviation, and a min_pulse_width point given a data slew. Writing the last case found that the comparison report wrote a data slew of 0 after the clock slew of a pulse width point.
     - low
     - A case for each, and the report writes a pulse width point with its clock slew alone.
     - test_study_over_its_limit_with_the_arcs_stops_before_any_run, test_worst_miss_is_listed_first_in_the_report_and_the_stage_error (both orders), test_distance_in_scaled_deviations_by_hand, test_pulse_width_point_is_reported_with_its_clock_slew and test_pulse_width_point_in_the_arcs_table_has_no_data_slew.
   * - 61
     - 39 of the 446 hd layouts (and2_1, o31ai_1, ebufn_2 and sdfstp_1 among them) come out of extresist with a negative capacitor to VNB (C52 VGND.t1 VNB -0.00306f on and2_1), and the extractor refuses them. conb_1 is refused because extresist counts the bodies of its two poly resistors as nets that the plain netlist does not hold.
     - medium
     - None yet. The eight cells of the configuration carry no negative capacitor, and a cell that does is refused with the element named rather than characterised with it. Taking such a cell needs its negative share spread before the substrate capacitance is scaled.
     - test_negative_element_of_an_extraction_fails, and the extraction of every hd layout with this change (368 taken, 78 refused).
