# edrom

edrom checks what parasitic reduction does to a standard-cell library. Each cell of sky130_fd_sc_hd is extracted from the kit layout with Magic (resistance and coupling capacitance kept), its RC network is reduced net by net with the spectral method of Spectral Approximation for Reducing Networks, and the reduced netlist is characterised in ngspice into NLDM Liberty. The full extracted netlist stays the reference, so every figure of the reduced model can be judged against it.

## Set-up

Two commands do all the set-up on a fresh machine with the tools below on the PATH and the kit under `$PDK_ROOT` (default /opt/pdk):

    make          # builds the CI sample from extraction to build/lib/tt/edrom_tt.lib
    make check    # unit tests, extraction and reduction of every cell, the sample build and comparison, the mapping check, signoff run signoff/edrom.toml, and the pending list

Both create a virtual environment in `.venv` with numpy, scipy, scikit-learn, matplotlib and pytest. `make test` runs the unit tests alone (`.venv/bin/python -m pytest`).

| tool | used for |
|---|---|
| Magic | extraction with extresist |
| Netgen | LVS of the plain extraction against the kit netlist |
| ngspice | every transient and AC run (the kit's combined models) |
| Yosys, OpenSTA (`sta`) | mapping a design onto the written Liberty, its proof and its paths |
| signoff | the project's sign-off |

`signoff run signoff/edrom.toml` judges the written library against fresh ngspice runs of the full extracted netlists. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make check` prints. CI (`.ci/run`) fails when the verdict is FAIL or ERROR, or when a row of `signoff/pending` stands under an accuracy check (arcs, reference, or the comparison of reduced against full).

## Flow

| stage | command | writes (under build/) |
|---|---|---|
| extract | `edrom extract --cells CELL...` | extracted/CELL.spice, CELL.plain.spice, CELL.lvs.log, CELL.json |
| reduce | `edrom reduce --cells CELL... [--order N] [--a A] [--fmax HZ]` | reduced/fmax/CELL.spice and CELL.json (or reduced/N/ with `--order N`) |
| characterise | `edrom characterise --cells CELL... --corner tt` | char/tt/CELL.csv, lib/tt/cells/CELL.lib |
| compare | `edrom compare --cells CELL... --corner tt [--order N] [--only ac arcs constraints] [--centre]` | compare/tt/CELL.csv, and reports/CELL.md at the f_max order (reports/CELL.CORNER.md at ss and ff) |
| write | `edrom write --corner tt [--release]` | lib/tt/edrom_tt.lib, or lib/tt/release/edrom_tt.lib |
| study | `edrom study kit-offset --cells CELL... [--variant NAME BUILD]...` | study/tt/kit_offset.csv and kit_offset.md |
| study | `edrom study order --cells CELL... [--arcs CELL...]` | study/tt/order.csv and order_study.md, study/tt/reduced/N/ |
| study | `edrom study findings --cells CELL... --report SIGNOFF_REPORT` | study/tt/findings.md and histograms/*.png |
| map | `edrom map --corner tt [--liberty LIB] [--design V --top TOP] [--pending FILE]` | map/tt/TOP/ (scripts, logs, mapped netlist, map_done.json) |
| paths | `edrom paths --corner tt [--liberty LIB] [--top TOP]` | map/tt/TOP/timed_paths.md, TOP.sdf, run/ |

`edrom characterise` checks the tables between grid points after adding at most three points per axis. A cell whose tables still miss a checked midpoint by more than the bound (the larger of 5% and 2 ps) gets no Liberty, and the stage fails naming every such miss, so the cell has to be left out in `config/cells.toml` with its error.

`edrom compare` judges the reduced netlist against the full one with the same decks. Every net with internal nodes gets an AC deck of its RC network alone (no model library, one source per port, 1 MHz to a f_max), whose full side must agree with the numpy admittance of the same network. Each entry error is divided by the larger of the entry and the geometric mean of its diagonal terms and is held to 5% up to f_max. The total capacitance of every net must agree to 1e-9 of the larger total. Two zero totals agree only on a net that the extraction lists in its JSON as having no capacitance to the substrate in the .ext file (o21ai_2's a_112_297, a diffusion between two series devices), and the stage stops without that list. Every arc and every side state that the screen keeps is simulated at the grid corners, the centre and two points off the grid, and delay and slew are held to the larger of 5% and 2 ps. The reduced netlist is read back by its own net map, the JSON beside it and the NET__ prefix of every element and star node, because from order 2 on a star can hold a resistor to VNB and resistive connectivity would then join the net to VNB. An element that the map cannot place stops the stage. Results of the full netlist are cached under build/cache by the hash of the netlist and the deck. The stage writes a CSV and a short report and exits non-zero naming every item out of bound.

The CI sample is buf_8, mux4_1 and ebufn_4, with inv_1 and nand2_1 for the mapping check. mux4_1 (its median against the kit's tables) and ebufn_4 (signoff's load of Z, below) are left out of the library (see `config/cells.toml`), but they are extracted, reduced and compared like the others, and the planted faults run on buf_8 and mux4_1. A multi-output cell (fa_1) is driven on one output at a time, and its other outputs stay open.

A three-state output (ebufn_4's Z, off while TE_B is high) has its arcs from the kit's function and three_state strings. A to Z is combinational with TE_B low. TE_B to Z gives a three_state_enable arc (TE_B falling) and a three_state_disable arc (TE_B rising), each run with A low and with A high.

| arc | deck | delay | transitions |
|---|---|---|---|
| A to Z | transient, Z loaded | A at input_threshold to Z at output_threshold | between the slew thresholds |
| enable | Z held at the rail opposite to its new level by a 1 Ohm pull, which a switch opens at the start of the TE_B ramp | TE_B at input_threshold to Z at output_threshold | between the slew thresholds |
| disable | Z held at mid-rail by an ideal source, no load | TE_B at input_threshold until the driver's current into the source has fallen to 10% of its value at the operating point | zero scalars, as in the kit |

A disable from a low Z (0 to Z) fills cell_rise and one from a high Z (1 to Z) cell_fall. Its delay does not depend on the load, so it is run at the first load and written along the whole load axis, with a time step of a hundredth of the ramp, because a branch current is not held by the step control as a node voltage is. Z's capacitance with the driver off (TE_B high) is charge over swing at Z at the centre slew of its index, like an input's, and is written on Z with its three_state expression and max_capacitance.

OpenSTA adds a three-state driver's own pin capacitance to its net: with the written library, `report_net` on an unloaded Z gives a pin capacitance equal to the capacitance written on Z (checked by test_opensta_adds_the_written_capacitance_of_z). Z's tables are therefore indexed by the whole net capacitance, and their decks load Z with the index value less the written capacitance. OpenSTA takes Z's rise_capacitance on a rising net and its fall_capacitance on a falling one, each 0.15 fF from the written capacitance on ebufn_4. The kit builds its Z index the same way, from the loads of its own power tables and its own Z capacitance (5.2039 fF). The extracted ebufn_4 has 7.62 fF at Z, more than the kit's first index value of 5.7039 fF, so the kit's index cannot be kept. Z's index is the index_2 of the kit's power tables of Z, the loads that the kit ran, plus the written capacitance, and the decks load exactly those loads. An index value below the written capacitance stops the cell. signoff's arcs check loads Z with the whole index value on top of Z's own capacitance, which counts that capacitance twice, and 11 of ebufn_4's 18 arcs items miss by its definition. A missed delay or slew cannot stand in signoff/pending, so ebufn_4 is left out of the written library and listed as a present row whose reason starts with `tool:`. The project's comparison of reduced against full, on its own decks, stands in for signoff's items, and `make check` still compares ebufn_4.

A flip-flop (sdfxtp_1, one ff group clocked on CLK rising with next_state "(D&!SCE) | (SCD&SCE)", Q = IQ) has one delay arc, CLK to Q, rising_edge and non_unate. Every assignment of the inputs of next_state is a side state, in which Q rises where the next state is 1 and falls where it is 0, and the screen compares the states of each edge of Q among themselves. The clocked deck (src/edrom/decks/clocked.sp) stores the other level first with one full clock cycle and measures the next rising edge of CLK. The inputs start at the state's write assignment, which flips the first pin that changes the next state (data pins before scan_in pins before the rest, by each pin's nextstate_type), CLK rises and falls, the inputs move to the side state, and CLK rises again. Every ramp is followed by 2 ns for the flip-flop to settle, against the kit's largest setup of 0.72 ns and slowest CLK to Q of 1.57 ns. Q must start the measured edge beyond its far slew threshold and must follow it, or the run stops naming the arc. There is no .ic. The cell group carries the kit's ff and test_cell groups, clock on CLK and each pin's nextstate_type, which are functions and attributes, not table values. A latch, an ff with clear or preset, a falling clock or a state group other than one ff stops the cell with an error naming the cell, the pin and what is not supported. A cell whose kit Liberty has arcs that the method does not build is not covered, and `make release` leaves it out.

setup_rising and hold_rising of D, SCD and SCE against CLK, and min_pulse_width of CLK, are found by bisection on the kit's constraint index (CLK slew by data slew, or CLK slew alone for a pulse width), for each side state in which the constrained pin decides Q, and each table entry is the largest side state. A point runs in one ngspice process (src/edrom/decks/constraint.sp), where every time of the stimulus is a parameter and each step sets the data edge with `alterparam` and rebuilds with `reset`. The write cycle stores the other level as in the clocked deck. The passing end of the window (data 1.5 ns before or after the clock edge, or a pulse with a 1.5 ns plateau) is run first and sets the reference CLK to Q, and the failing end must fail, or the cell stops naming the constraint, table, side state and point. A run passes when Q is past its output threshold toward its new value 10% after the reference delay and still at the end of the run. The bisection keeps the passing side and ends at 0.5 ps or 20 steps. A pulse whose shortest full-swing form passes is ramp-limited and its entry is that width. Where each table is largest, a run at the found time must pass and one moved toward violation by the larger of 30% of the time and 10 ps must fail. Constraint tables are written on the constrained pin with templates of related_pin_transition and constrained_pin_transition, and are not checked between index points. `edrom compare` bisects both netlists at the grid corners, the centre and two points off the grid (for a pulse width the index and the two log midpoints of its end intervals) and holds the difference to the larger of 5% and 2 ps. `make check` bisects sdfxtp_1's constraints at each index centre alone, in the first side state of each table (`--only constraints --centre`, 14 pairs of bisections), because every point and side state takes about an hour on 2 cores; `make release` bisects them all, and refuses a comparison that left a part out or stopped at the centre.

`edrom map` reads a small design (tests/cases/map_adder_select.v, a 4-bit adder whose sum bits feed a 4-to-1 select), synthesises it with Yosys and maps it with `abc -liberty` onto the written library alone. It fails unless every cell of the mapped netlist is a cell of that library, a SAT proof of a miter shows the mapped netlist equal to the RTL (the library cells read with their functions), and OpenSTA reads the library and the netlist and reports a max and a min path with no warning or error. ABC maps only with a buffer, an inverter and a two-input gate in the library, and it crashes without a buffer, so inv_1 and nand2_1 join buf_8 for mapping. `make check` runs the check with `--pending signoff/pending`, where a row brief:mapping:TOP would turn a failure into a listed miss, and a passing check under such a row fails, because the row has to go. The stage clears the outputs of an earlier run before it starts, leaves no mapped netlist behind when it fails, and writes map_done.json (the top and the SHA-256 of mapped.v) only after every check has passed.

`edrom paths` refuses to run, naming the map and the top, unless map_done.json of that top is in the same build folder and matches mapped.v. It takes the paths that OpenSTA reports on the mapped design in four kinds, max and min from a rising and from a falling startpoint, with the constraints of the mapping check (0.1 ns on every input, 5 fF on every output). Up to `paths.per_kind` paths of each kind (10 in config/cells.toml) are taken in OpenSTA's order, worst first. Each path is simulated in ngspice with the full extracted netlists of its cells, its startpoint driven by a ramp of OpenSTA's input slew, and the side inputs of its cells held by ideal sources. The side values are the first assignment of the other inputs, counting up, under which a logic evaluation of the mapped netlist with the cells' functions moves every pin of the path in the direction that OpenSTA reports while every other input of each cell on the path stays still. A path that no assignment sensitises is false. It is named in the report, and the next path of its kind is tried, so the first true path of each kind is compared. The check fails when every path tried of a kind is false, and says how many were tried. Every fan-out that is not the path's next pin is loaded as OpenSTA counts it: by its rise_capacitance in the written library when the net rises and by its fall_capacitance when it falls, or by its capacitance where the pin has neither. An output port is loaded by the set_load value. The path delay, from the startpoint at input_threshold to the endpoint at output_threshold, must agree with OpenSTA's within 10% of ngspice's on every compared path, and a failed ngspice run fails the check. The report gives each cell's delay in OpenSTA and ngspice with its output's 10 to 90% time beside that of a ramp of OpenSTA's slew, because a driver's slower tail is where a table and a real waveform part.

The extracted netlist holds each net's capacitance to the substrate as the .ext file gives it, and every coupling of the .ext file once, between the two nets it joins. extresist gives every node a share of its net's coupling, which ext2spice writes to VNB beside the coupling capacitors themselves, so the extractor scales each net's capacitors to VNB, in their proportions, to the net's substrate capacitance. Magic's RC netlist holds no coupling of a net with a generated name (a_27_47), and ext2spice would ground it. The extractor writes each such coupling from the .ext file as one capacitor between one boundary node of each net, as Magic places the couplings of named nets. That node is the boundary node (a device terminal, a port or a node that already holds a coupling) with the least sum of effective resistance to the nodes of its net, each weighted by its capacitance to VNB. A coupling runs along the same wires that hold the net's capacitance to the substrate, so its charge is best stood in for at the node that lies nearest, in resistance, to where that capacitance lies. The node is already a port of the net's multiport, so the reduction keeps every internal node. On the named nets of the eight cells it is the labelled node, where Magic writes their own couplings, and equal scores are told apart by node name. A split of each coupling over every node of both nets in proportion to their capacitance to VNB would make every node a boundary node and leave buf_8 none of its 100 internal nodes. `edrom extract --placement split` writes that split only to bound the placement's effect, which the kit offset report gives per cell. The written couplings and every net's capacitance to VNB must agree with the .ext file to its six digits and the 0.01 aF of ext2spice. Every device carries `nrd=0 nrs=0`, because the extracted diffusion and contact resistors already hold the source and drain resistance that the device model adds by default (rsh times nrd = nrs = 0.14 / w). The plain LVS netlist is left as Magic writes it.

`edrom study kit-offset` runs the kit's transistor netlist, the plain netlist, the RC netlist with every resistor shorted, the RC netlist with the supply and well nets shorted, and the full RC netlist at the grid corners and centre of every arc, every side state and both edges, and reports the median signed change of each step in percent of the kit's table value (positive is slower), per cell and for delay, slew, rise and fall. Two alternatives of the extraction are measured against the full netlist on the same points (the model's source and drain resistance switched off, and the substrate capacitance from the .ext file), and `--variant NAME BUILD` adds an extraction made with `edrom --build BUILD extract --variant V` (a variant of the kit's ngspice extraction style) or `--tolerance T` (extresist). The committed report is reports/kit_offset.md.

`edrom study order` reduces every cell at orders 0, 1, 2, 3, 4, 6 and 8 (each net capped at its own pole count) and at the f_max order, and measures each against the extracted netlist.

| figure | how | judged |
|---|---|---|
| port AC error of each net with internal nodes | numpy admittance of the full and the written reduced net, worst entry error (divided by the larger of the entry and the geometric mean of its diagonal terms) over 20 points a decade from 1 MHz to the net's fastest mode, the largest eigenvalue of (Gcc, Ccc) from ARPACK | a rise from one order to the next by more than twice the net's rounding floor fails the stage |
| rounding floor of a net | the larger of 1e-13 and the error between the net and itself with its nodes in reverse order | reported |
| break frequency | the lowest swept frequency at which the error reaches 5%, or none | reported |
| arc error | every arc and kept side state at the four grid corners, reduced against full as in `edrom compare` | a rise above the floor from one order to the next is printed and reported as a miss |
| arc floor | the full netlist against itself with its resistors and capacitors written in reverse order | reported |
| size and CPU time | nodes, R, C and negative elements; ngspice's transient analysis time of one deck (the first arc and state at the grid centre) on the full, plain and every reduced netlist, one after another in one folder | reported |

`--arcs` and `--cpu` name the cells whose arcs and CPU decks are run (every cell by default), with their transients counted against the study limit of `config/cells.toml`. `make check` runs the port AC part on every cell, the arc part on buf_8 and the CPU decks on the CI sample, and `make release` both parts on every cell. reports/order_study.md is a copy of the report of the run it names.

`edrom study findings` reads the order study (build/study/tt/order.json), the comparison of each cell at the f_max order (build/compare/tt/CELL.csv) and signoff's reference report, and writes the findings per cell with a regression over the cells and two error histograms. A scikit-learn HuberRegressor (epsilon 1.35, alpha 1e-4, at most 1,000 iterations, each feature standardised over the pool) is fitted to log10 of each cell's worst port AC error at orders 0 to 8, with the order, the count of nets with internal nodes, log10 of the total resistance and log10 of the slowest time constant as features. An error at or below the cell's rounding floor is clipped to the floor and marked. A cell is an outlier when its median residual lies more than three scaled median absolute deviations (1.4826 times the median absolute deviation) from the median of the pool, or when its clipped error at order 8 is not below the one at order 0. A pool of fewer than three cells, or of no more points than the features plus one, a regression that does not converge and a pool whose median absolute deviation is zero stop the stage.

| finding per cell | from |
|---|---|
| f_max order, nets that grew, sizes and negative elements at every order | the reductions of the study |
| order needed, the least order at which every net meets 5% up to f_max and every arc of the study its bound | the study |
| port AC error to the fastest mode and to f_max, least break frequency, worst arc per order | the study |
| transient CPU time of full, reduced and plain | the study's CPU decks |
| items of the comparison out of bound | compare/tt/CELL.csv |
| kit median | signoff's reference report, for the cells of the written library |
| outlier and why | the regression |

The histograms count every arc and constraint item of the comparisons as a share of the bound, and every delay and slew entry of the written library against the kit's table in percent, in fixed bins. They are drawn as PNG under build/study/tt/histograms/ and given as text in the report. A missing or garbled comparison or reference report stops the stage. `make check` writes the findings of the CI sample, and `make release` those of every cell, and reports/findings.md is a copy of the report of the run it names.

## Corners

| corner | kit Liberty | model section | VPWR | temperature |
|---|---|---|---|---|
| tt | sky130_fd_sc_hd__tt_025C_1v80.lib | tt | 1.8 V | 25 C |
| ss | sky130_fd_sc_hd__ss_n40C_1v60.lib | ss | 1.6 V | -40 C |
| ff | sky130_fd_sc_hd__ff_n40C_1v95.lib | ff | 1.95 V | -40 C |

Every stage takes `--corner`, reads the header, thresholds and index values of that corner's kit Liberty, and writes under the corner's folder. The reduction is made once, at tt, and every corner characterises and compares the same reduced netlist. Each cell has its own leave-out decision at each corner in `config/cells.toml`, from that corner's kit median. CI builds the sample at tt alone, which keeps `.ci/run` within 45 minutes on 2 cores (2,187 s at commit 049ee15 on 2 cores of a loaded machine), and `make release` builds the written cells at ss as well. ff is left out of the release while every cell characterised there misses (`signoff/pending`).

`make release` extracts and reduces every cell, and at each corner of CORNERS (tt ss ff) characterises and compares every cell that the method covers so far (the combinational, three-state and flip-flop ones), runs the order study, writes build/lib/CORNER/release/edrom_CORNER.lib, maps the design onto it and times its paths. It then runs `signoff run signoff/edrom_release.toml`, which judges the written cells at all three corners, and writes the findings of each corner. The write refuses a cell without a `written = true` decision, and a cell whose characterisation or comparison was made from other netlists than the ones built (by SHA-256 of the netlists), left out a part of the comparison, or has an item out of bound. Every pin of the written library carries max_transition, so that OpenSTA flags a slew that the tables would have to extrapolate (`report_check_types -max_slew`). An input's limit is the largest slew of the index its arcs were characterised on, and an output's the largest rise_transition or fall_transition of its own tables. An input with no arc takes the kit's default_max_transition, because OpenSTA applies that header field to outputs only. default_max_transition is read from the kit's header and written in the library's. `make release-liberty` copies each corner's library to liberty/edrom_CORNER_release.lib with the corner, commit and date of the run. signoff/edrom_release.toml lists exactly the cells written, and both sign-off configurations include the one list of planted faults in signoff/faults.toml.

`make bench` times one transient deck on the full, reduced and plain netlists of buf_8 and mux4_1 (CPU time of ngspice, seven repeats, medians and ratios to the full netlist) and writes benchmarks/transient.md, with its logs under build/bench.

`make bench-reduction` reduces generated RC grids of 1,000, 5,000 and 10,000 nodes (tests/cases/make_rc_grid.py, fixed seed) at orders 0, 10 and 20, one process per run, checks Go, C0 and the port AC of every model against a sparse solve of the full net, and writes benchmarks/reduction.md with the time, peak memory, Lanczos steps and the fitted exponent of time against size. `.venv/bin/python benchmarks/cells.py --before REV` reduces the six brief cells with the reduction of revision REV and with the present one, and writes benchmarks/cells.md with both times and the largest difference of Y(s) between them (limit 1e-9).

Cells are given by full name or by the part after `sky130_fd_sc_hd__`. With no `--cells` (or `--cells sample`) a stage works on the CI sample, and `--cells all` takes every cell of `config/cells.toml`, which holds the cells, corners, the sample, the transient limit of each stage and the cells left out with their measured error. `edrom median` prints each cell's median error against the kit's tables from signoff's reference report, and `edrom pending` prints the pending list and fails on a row under an accuracy check.

The order of a net follows from f_max. With a from 5 to 10 (default 5), every pole with a decay rate up to 2 pi a f_max is kept, where f_max is 0.5 / t10-90 of the fastest input edge on the kit's grid. `--order N` keeps exactly min(N, n - z) poles on every net instead, where n counts the net's states and z its resistive islands, whose zero modes are already in the net's total capacitance and take no slot. Every net with internal nodes is replaced by its reduction, even where the reduction has more elements than the extracted net. The JSON beside each reduced netlist gives per net the sizes before and after, the negative resistors and capacitors, whether the net grew, and the shift and Lanczos steps of its reduction, and `edrom reduce` prints the totals and the nets that grew.

The reduction works on sparse matrices from the netlist on. Nodes without capacitance are eliminated group by group, Ccc is factored once by SuperLU in symmetric mode with a fill-reducing order and no row exchange (L D L', scaled to a Cholesky factor), Lanczos applies the shifted network through one sparse LU, each refinement step factors the shifted network again, and each inertia count is the number of negative pivots of Gcc - sigma Ccc, taken on both sides of sigma so that a shift within 1e-10 of a mode is refused as undecided. The shift is 2 pi a f_max in f_max mode and the slowest Elmore rate of the net with `--order`. Lanczos stops once every wanted Ritz pair has a residual bound under 1e-8 of its value, and the f_max count comes from the inertia count at the cut.

The design and its review are in doc/design_review.rst.
