Design review
=============

The design review of the architecture looked for faults in ordinary operation, in limits, errors and mode changes, and in budgets. Each finding below gives the failing case, its severity, the fix taken into the design, and the test or run that covers it. A row whose covering part has not been built yet says so, and the part stands in ``signoff/pending``.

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
     - The unrefined-spectrum fault is kept and its measured shift reported. A second fault skips refinement on a case net with more internal nodes than Lanczos steps and clustered modes, judged by its order-2 port AC response against numpy. ``--order N`` sets exactly min(N, n) modes.
     - ``--order``: test_order_is_capped_at_the_state_count. Refinement on reduce_cluster: test_refinement_fixes_clustered_ritz_pairs, and test_written_network_matches_numpy at order 2, which fails when refinement is skipped. Both faults come with the comparison (pending).
   * - 2
     - At order 0 buf_8 grows from 216 resistors and 192 capacitors to about 466 and 536, and its transient runs 1.65 times slower than the full netlist.
     - high
     - A reduced net replaces the extracted one only when it has fewer elements and no more nodes, else the extracted net is kept and reported. Sizes and transient times of both netlists are reported from one run.
     - test_reduced_net_must_be_smaller and test_replacement_rule_on_the_ladder. Sizes per net are in the JSON of every reduction that ``make check`` runs. Transient times of both netlists come with the comparison (pending).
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
     - test_left_out_cell and test_left_out_cell_is_not_characterised. CI fails on a pending row under an accuracy check (test_row_under_accuracy_check_is_refused). The fault comes with the comparison (pending).
   * - 6
     - The shifted operator has eigenvalues 1 / (lambda + k), and the plan's lambda = 1/mu + k gave lambda + 2k on every mode.
     - high
     - lambda = 1/nu - k, in decay rates.
     - test_rates_and_residues_match_dense_eigh and test_shift_is_undone_with_the_right_sign, against a dense ``scipy.linalg.eigh(Gcc, Ccc)``.
   * - 7
     - An island joined to the rest of its net only by capacitors makes Gcc singular, and the DC solves for Go and C0 fail or return noise.
     - high
     - Islands are found by a graph search over resistors before any solve, left out of the DC solve for Go, and their capacitive term is added to C0.
     - test_island_term_by_hand (a series capacitance worked by hand), test_island_term_from_the_zero_modes, and test_written_network_matches_numpy on reduce_cutset.
   * - 8
     - The slowest mode of every net decays in about 0.14 ps against 0.85 ps at a = 5, so the f_max order is 0 and arc error against order is simulator noise.
     - high
     - The falling-error gate and the regression use the numpy port AC error out to each net's fastest mode. Arc error per order is reported with its ngspice repeatability floor. The f_max order is reported as it is.
     - test_f_max_keeps_a_mode_just_under_the_limit on reduce_pole. The f_max order of every brief cell is in its reduction JSON (0 on all six in the run of this change). The order study is not built yet (pending).
   * - 9
     - Six cells with screening, grid refinement, bisection, the order study, comparison and fault rebuilds take 2.5 to 10 hours on 2 cores.
     - high
     - CI builds a fixed sample. The full library is built by ``make release`` outside CI. Side states are screened, added index points are capped at three per axis, and every stage counts its transients before it runs and stops over its limit.
     - test_limit_just_over_stops_before_any_run and test_three_points_per_axis. The wall time of ``.ci/run`` is measured with each change.
   * - 10
     - Setup and hold bisection with one process per step costs 1,500 to 3,000 model loads on sdfxtp_1.
     - medium
     - The bisection runs inside one ngspice process with ``alterparam`` and ``reset``.
     - Comes with sdfxtp_1 (pending).
   * - 11
     - Port AC decks loaded the MOSFET models for nothing.
     - low
     - AC decks hold one net's RC network and no model library.
     - Comes with the comparison (pending).
   * - 12
     - Yosys cannot map with the six brief cells alone.
     - high
     - The library grows by the small cells that mapping needs, each characterised by the same method.
     - Comes with the mapping check (pending).
   * - 13
     - The kit's index grids differ between corners.
     - medium
     - Each corner reads its own grid from the kit Liberty of that corner.
     - Each corner's grid is read from its own kit Liberty (test_kit_header, test_kit_fmax_and_area). A second corner is not built yet (pending).
   * - 14
     - signoff does not state its three-state disable definition, and the kit's disable tables are load-independent and negative at 1.5 ns.
     - medium
     - The project's disable definition is compared with signoff's report.
     - Comes with ebufn_4 (pending).
