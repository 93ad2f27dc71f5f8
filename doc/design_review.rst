Design review
=============

Before any design work the plan went through a design review that worked concrete cases through it with only the specification and the plan at hand. Each finding below comes with a case that breaks the plan, and the plan was then changed as the fix column says. Findings 12 to 15 were raised later against the same plan, and 16 to 20 after its domino, pruning and unseen sections changed. They are kept here in the same form. A part marked "not built yet" stands on ``signoff/pending`` until it lands with the test named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A single Eq. 3 and 4 fit over the kit grid misses 5% or 2 ps. The nand3_1 A to Y fall delay at 0.5 fF rises from 31.9 ps to 89.7 ps at 651 ps input slew and falls again to 80.5 ps at 1.5 ns. The best quadratic in slew misses one point by 2.3 times the bound, and Eq. 4 is linear in slew where the output slew is not.
     - high
     - The fit is split along the table's own index lines until every piece holds the bound at every simulated point inside it and at the quarter points of every interval against the tables' interpolation. Variables are scaled to [-1, 1], the weighted matrix is solved by SVD with weights 1/max(\|value\|, 40 ps), and a table that no pieces fit is left out of the fit file and listed, while its Liberty table stays.
     - ``a_piece_just_over_the_bound_at_a_quarter_point_is_cut_and_one_just_under_is_kept`` and ``pieces_cover_the_index_where_one_polynomial_cannot`` in ``src/char/fit.rs``, the fit gate of the unseen stage, and the fit report ``doc/results/fit_tt.md``.
   * - 2
     - signoff simulates ``build/netlists/CORNER/CELL.sp`` at every corner, but CI characterises only the sample, so most cell and corner pairs have no netlist and every landing fails.
     - high
     - ``jostle netlist`` writes every aged netlist without simulation, before signoff runs.
     - The netlist stage of ``make check``, which runs ``jostle netlist`` at the four corners before the signoff stage.
   * - 3
     - Three-state enable measured with Z starting at mid-rail. Z at 0.9 V is already at 50% and never crosses 20% or 80%, so the slew is missing and ebufn_2 drops out of the library. signoff starts an enabled output at the other rail.
     - high
     - Z is held at the other rail through a switch that opens before the TE_B edge, and one grid point is compared with signoff before the grid is filled.
     - ``templates/three_state_enable.sp``, ``enable_points_read_the_rise_first_and_start_at_the_other_rail`` in ``src/char/measure.rs``, and ``enable_and_disable_at_signoff_points`` in ``tests/three_state.rs``, which gives signoff's own figures within 1.7 ps at signoff's load (see Three-state cells in ``doc/characterisation.rst``). Every enable group of ebufn_2 is in signoff's arcs check at the four corners, with the items of row T1 listed.
   * - 4
     - Three-state disable into 1 kohm. The pull-up delivers about 92 uA, so Z sits near 0.1 V before TE_B moves and "Z left its rail by 10%" is true at once.
     - high
     - Z is held 10% of VDD from the driven rail by a source, and the disable time ends when the current the cell drives into Z falls to 10% of its enabled value.
     - ``templates/three_state_disable.sp``, ``disable_bench_matches_a_hand_calculation`` in ``tests/three_state.rs`` (a 10 fF store and 5 or 10 kohm in place of the cell, within 0.19 ps of RC ln 10), ``disable_points_take_one_to_z_from_the_output_high`` in ``src/char/measure.rs``, and the unseen stage of ``make check``. signoff does not simulate disable groups.
   * - 5
     - ebufn_2 driving one nand3_1 pin. OpenSTA looks up 7.86 fF including Z's own 2.75 fF and reports about 131 ps, where the circuit gives 106 ps. Comparing report_checks on calc's SDF with calc only repeats calc's own values.
     - high
     - Z tables are indexed by the external capacitance plus Z's own, as the kit's are. calc adds the driver pin capacitance, and calc is compared with OpenSTA's own delay calculation without SDF on a design with a net driven by ebufn_2.
     - Built for the tables: ``a_three_state_output_counts_its_own_capacitance_in_the_load`` in ``src/char/measure.rs``, ``off_state_capacitance_agrees_with_small_signal_average`` in ``tests/three_state.rs``, and the map stage of ``make check``, where ``scripts/three_state_check.sh`` requires OpenSTA's ``report_net`` of a net driven by two ebufn_2 to hold both Z pins' capacitance with every library. calc sums every pin on a net, a three-state driver's own Z pin included, and ``two_enable_buffers_share_a_net_with_both_z_pins_in_its_load`` in ``src/calc/delay.rs`` checks that load. The calc stage of ``make check`` compares calc with OpenSTA's own delay calculation, with no SDF, on the own design (``tests/cases/calc_own.v``), whose net is driven by two ebufn_2, at every shift. The path stage times that net at transistor level with the idle driver's A at each level, and every path through it holds 10% fresh and aged (row T3).
   * - 6
     - Every sensitising side state of the domino CLK arcs. domino_or8 CLK rise and fall have 255 states each, which gives 518 tables and 356 core-minutes at one corner.
     - high
     - CLK rise has one table per input with that input alone high. CLK fall has one table at its slowest state, found by a one-point scan. domino_or8 needs 17 tables.
     - Built for domino_or4 with the groups of row 12. Every sensitising CLK state is scanned at one point per shift, and only the named states and the scan's slowest and fastest are characterised (six states, 8628 transients with the scan). Tests ``the_scan_picks_the_slowest_and_fastest_state_in_either_order`` in ``src/char/mod.rs`` and ``a_domino_view_has_its_groups_and_a_slowest_default`` in ``tests/cell_view.rs``, and the arcs check of signoff, which compares the default group with the slowest state. domino_or8 is not characterised yet.
   * - 7
     - CI takes 79 minutes on 2 cores at 10 s per model load and 1 minute per signoff cell and corner.
     - high
     - Measured instead. Expanding the kit's ``.lib`` section in place loads the models in 0.8 s, signoff takes about 10 s of CPU per cell and corner, the shift is a deck parameter, and unseen points reuse the committed tables. The estimate is about 42 minutes.
     - The elapsed time that each stage of ``make check`` prints, the 60-minute limit that ``.ci/run`` enforces, and the characterisation benchmark in ``doc/characterisation.rst``.
   * - 8
     - Aged minus fresh delay cannot hold 1 ps. For nand3_1 A to Y rise at 1.5 ns and 57 to 147 fF, each table keeps 13 ps of interpolation error, 6% of it survives the difference, and linear interpolation in dVth adds up to 1.2 ps.
     - medium
     - Every shift of one arc shares one index, a point is inserted where aged minus fresh at a midpoint is off by more than 0.5 ps, and interpolation in dVth is quadratic through three shifts.
     - The shared index and midpoint insertion of ``jostle char`` (tests in ``src/char``), and the unseen stage of ``make check``, which compares aged minus fresh delay of every arc of ``lib/`` with direct runs at 1 ps (``doc/results/unseen_tt.md``).
   * - 9
     - g(V), the highest OUT voltage less V, is also zero at V = VDD. A bisection over [0, VDD] that starts with g(0) slightly positive converges to 1.8 V and passes any keeper.
     - medium
     - UNG is the lowest V where g turns from negative to positive, bracketed by a 5 mV sweep. No bracket is an error, and a small keeper below the limit is a test case.
     - Not built yet: the UNG search of audit.
   * - 10
     - With CLK high and every input low the domino is bistable, ``.op`` can land in the discharged state, and keeper alpha comes out 0.5 instead of 1.0.
     - medium
     - Domino node states follow the clock phase and history. An input that falls during evaluation is an error in calc. Domino operating points start precharged by ``.nodeset`` and reject a dynamic node between 10% and 90% of VDD.
     - Built in the char testbenches: every point starts with CLK low and ``.nodeset`` on the dynamic node, and a node between 10% and 90% of VDD at the end of a phase is an error. Tests ``a_dynamic_node_between_ten_and_ninety_percent_is_an_error`` in ``src/char/measure.rs`` and ``a_dynamic_node_left_mid_rail_stops_the_cell`` in ``tests/domino.rs``. calc derives the domino node from the clock phase and the input history, never from an operating point, and stops on an input that falls while the clock is high (``domino_node_follows_phase_and_history`` in ``src/calc/activity.rs``, and the keeper row of the own design's instance report from the calc stage). Not built yet: audit.
   * - 11
     - ABC maps y = en & (a | b | c | d) onto domino_or4 with en on CLK. When a rises and falls again, OUT stays high while the Verilog model gives 0.
     - medium
     - The domino cells carry ``dont_use : true``, and CI fails when a mapped netlist holds a domino cell that its source did not place.
     - domino_or4 carries ``dont_use : true`` in every library. The map stage of ``make check`` maps this design (``tests/cases/map_enable_or4.v``) onto the four libraries, where ABC builds it from static cells, and a design that places domino_or4 by name beside static logic (``tests/cases/map_placed_or4.v``), where the placed instance stays. ``scripts/test_checks.sh`` maps the first design onto a test library with and without ``dont_use``.
   * - 12
     - The CLK rise tables of domino_or8 cover only states with one input high. With every input high no table applies, and there is no default table.
     - high
     - Add a table whose ``when`` has every input high, and a default table without ``when`` that holds the slowest state.
     - Built for domino_or4, with a further group for the scan's fastest state (row D1). Tests as row 6, and signoff's arcs check of every domino_or4 group at the four corners.
   * - 13
     - The audit power limit compares the cell with itself, so it passes for any cell.
     - high
     - The reference is the fresh power of the cell sized by the typical rules, at the same fan-in, load, clock and corner.
     - Not built yet: audit.
   * - 14
     - The UNG accuracy check (a second 5 mV sweep) shares the search it checks and passes by construction.
     - high
     - One UNG point is compared with a separately written deck that shares no template or measurement code, drives every input and finds the crossing from its own waveforms.
     - Not built yet: the UNG search of audit.
   * - 15
     - Lifetime extremes include times after the stated lifetime, so a one-year audit also reports 1e8 s.
     - medium
     - Evaluate only t = 0, the decade points below the lifetime and the lifetime itself.
     - Not built yet: audit, with a test that a one-year audit reports no later point.
   * - 16
     - With the inverter skewed four to one, OUT rise reaches 1.5 ns near 0.48 pF, where the precharge fall through the 0.65 um nMOS takes about 2.1 ns, so a bisection on the rise sets max_capacitance too high.
     - high
     - Bisect on the slower edge of any domino arc at the largest shift, and write that one value at every shift.
     - Built in ``jostle size``, see row S1. Every library holds domino_or4 with max_capacitance 0.33677 pF, where its load index ends.
   * - 17
     - OpenSTA applies an IOPATH without COND to every group of the arc, so the CLK groups of a domino cell all take the last-written values, and hold analysis loses the every-input-high group.
     - high
     - ``sdf_cond`` equal to ``when`` on every conditional group. calc writes COND for them and CONDELSE for the default group, and the SDF design gains a domino cell and min paths.
     - The Liberty writer writes ``sdf_cond`` beside every ``when`` (``written_library_reads_back_in_header_units`` in ``src/liberty/writer.rs``), and every domino_or4 group with ``when`` carries it. calc writes ``COND`` and ``CONDELSE`` (``conditional_groups_get_cond_and_the_default_condelse`` in ``src/calc/sdf.rs``). In the calc stage OpenSTA reads the own design's SDF back, and every arc of every group, the seven CLK groups of domino_or4 included, must equal calc's within 0.5 ps (``jostle sta-check --sdf``). In the calc stage at commit 1f6143d the every-input-high CLK group read back with its own rise of 78.514 ps against the default group's 92.204 ps. Min paths are covered by that arc-by-arc read-back, not by a min-delay report, because calc keeps only the latest arrival.
   * - 18
     - Pruning spends every transient before it drops a line, and a slope break at three quarters of a merged interval shows 1.5 times the error seen at the dropped line.
     - high
     - Test each drop against every simulated point in the merged interval, centre runs included. Pruning is for table size, and the run-time target goes to the transient window.
     - ``a_centre_run_at_three_quarters_decides_a_drop`` and ``pruning_holds_aged_minus_fresh_just_past_half_a_picosecond`` in ``src/char/mod.rs``. The run time went to the step and window instead (rows R1 and R3), and the tables shrank by pruning (row R2).
   * - 19
     - The CI budget after the new cells is estimated, not measured: 96 arc edges at 24 unseen points, UNG at 5 mV steps, and domino_or8's 255-state default group in signoff.
     - high
     - Electrically alike groups share their unseen points, UNG is bracketed in 25 mV steps, and each cell's issue reports CI time by stage on 2 cores.
     - The unseen check shares one count of points among the four IN groups of domino_or4, and among its single-input CLK groups. The stage times that ``make check`` prints on 2 cores are given with each issue. Not built yet: UNG.
   * - 20
     - domino_or4 missing only at tt_dv80 turns a listed miss into a red CI, and calc cannot interpolate it above 50 mV without extrapolating.
     - medium
     - The shifts of a corner are one model. A miss at any shift leaves the cell out of every library of the corner, and it is listed once.
     - ``a_miss_at_the_largest_shift_leaves_the_cell_out_of_every_library`` in ``src/char/mod.rs``, ``a_cell_that_misses_at_80_mv_is_left_out_of_every_library`` in ``tests/corner_libraries.rs``, and the coverage check of ``jostle unseen``, which fails when the libraries of a corner differ in cells or arcs.

Review of the characteriser at a247367
--------------------------------------

A later review measured the built characteriser with decks and scripts written apart from the project, and found the cases below. Rows R1 to R8 are findings of that review, and R9 was found while mending them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The step rule gave 5.7 to 10 ps steps against 6 to 10 ps output edges of clkinv_8 at 0.0133 ns input slew and 6 to 19 fF. Output slews came out up to 14% too large, and the small-slew transition tables zig-zagged from row to row, which drove midpoint insertions.
     - high
     - The largest step is a tenth of the fastest output edge at the point, from a drive measured once per arc and side state. The input ramp is cut into quarters whose corners are breakpoints, so ngspice also steps finely while the input moves.
     - ``tests/char_checks.rs``: halving the step moves no delay or slew of clkinv_8 by 0.1 ps at 0.01 ns and 2 to 20 fF, at 0.0133 ns and 6 fF, at 0.01 ns and 345 fF, and at 1.5 ns and 1.13 pF, and none of nand3_1 at its fast and slow corner.
   * - R2
     - Midpoint insertion left tables about 2.7 times larger than the insertion limits need (inv_1 34 x 36, clkinv_8 48 x 50).
     - medium
     - After insertion converges, each axis in turn keeps its fewest lines for the other as it stands, such that every simulated point inside a merged interval (dropped grid values and centre runs) holds the insertion limits at every shift. No limit changes.
     - Unit tests in ``src/char/mod.rs`` (a bilinear table prunes to its corners, a centre run at three quarters of a merged interval decides a drop, aged minus fresh just past 0.5 ps keeps a line), and ``examples/table_size.rs`` on the libraries.
   * - R3
     - Every transient ran 0.3 ns + 1.5 ramps + 80 kohm times the load after each edge. For clkinv_8 at 1.13 pF that is 90 ns an edge, about 25 times what it needs, and clkinv_8 took 35 of 51 minutes of a library run.
     - high
     - The window is the ramp plus 1.5 times the settling time (delay plus three output slews) from the measured drive. A point whose output has not settled is run again with its window doubled, at most twice, and is then an error for the cell.
     - ``tests/char_checks.rs``: a window a third too short settles once doubled to the same figures, and a window that is short four times over is an error. Unit tests of the drive fit in ``src/char/measure.rs``, and ``examples/bench_char.rs``.
   * - R4
     - Eight uniform unseen points per arc rarely land in the band where aged minus fresh delay bends.
     - medium
     - 24 points per arc and edge, half uniform and half in the three cells of the index where that edge's aged minus fresh delay table bends most.
     - Unit tests in ``src/char/unseen.rs`` (the larger of two unequal bends leads in either order, band points lie in their cells clear of the grid), and the unseen stage of ``make check``.
   * - R5
     - Output pins had no ``max_transition`` and cells no ``cell_footprint``, although the header keeps ``in_place_swap_mode : match_footprint``.
     - medium
     - Both are taken from the kit cell of the corner (limits and names, never a table), and the writer refuses a cell without a footprint under ``match_footprint``.
     - Unit tests in ``src/liberty/kit.rs`` and ``src/liberty/writer.rs``, and ``tests/cell_view.rs``.
   * - R6
     - The Verilog specify delays were centre entries (0.5 ns, 20 fF) of the 80 mV library, 7 to 10 times a stage delay, so a gate-level simulation of a mapped design disagreed with its RTL.
     - medium
     - The delays are the fresh entries at the index point nearest 20 ps and 5 fF, one model for every shift.
     - Unit tests in ``src/liberty/verilog.rs``, and the map stage, which simulates mapped c17 with ``-gspecify`` against its RTL on every ordered pair of vectors (``scripts/sim_check.sh``, with its own cases in ``scripts/test_checks.sh``).
   * - R7
     - ``jostle char some/path/cell.spice`` characterised the kit cell named by the file's stem and never read the file. ``jostle dvth --alpha -0.1`` failed in the argument parser instead of the range check.
     - medium
     - ``char`` reads the subcircuit from the file, with the cell facts from the kit or from fact lines in the file. ``dvth`` takes negative numbers.
     - ``tests/cell_files.rs`` (a renamed copy of nand3_1 gives the same delay, a copy with one nMOS twice as wide does not, broken files fail with their path) and ``tests/cli.rs``.
   * - R8
     - ``.ci/run`` checked for make, patch and awk but installed nothing.
     - low
     - ``.ci/run`` installs the Debian packages it uses with apt-get where they are missing, and only checks the tools that are not Debian packages.
     - ``.ci/run`` itself on every landing.
   * - R9
     - ngspice 45 can abort a transient on its last step before tstop with a step of about 1e-23 s ("timestep too small"), after every measured time, and batch mode then exits 1. It happened on the nand3_1 drive run at 1.5 ns and 146.5 fF once the ramp had quarter breakpoints.
     - medium
     - The decks end their control block with ``quit 0``, and the run is no longer judged by that message. Every measurement names a time before its tstop, so an earlier abort leaves a measurement unset, which is an error.
     - Unit tests in ``src/spice/run.rs`` and ``src/char/measure.rs`` (a missing measurement of a settled point is an error), and the nand3_1 tests of ``tests/char_checks.rs``, whose drive run hits this abort.

Reliability probes at 61f3444
-----------------------------

Probes of commit 61f3444 fed the commands bad inputs of every kind (command lines, netlists, libraries, result files, reference CSVs, signoff files and pending lists) and put a stand-in ``ngspice`` first on PATH that fails, garbles its output or hangs on one call. No probe found a made-up value written into a library, but the cases below were found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - ``jostle unseen`` exits 0 when the fresh library lacks cells. With ``jostle_tt_dv0mV.lib`` cut after inv_1 and closed, it checks inv_1 alone and prints that every point holds, so the CI gate can pass on partial coverage.
     - high
     - Before any run, ``unseen`` reads the signoff configuration, the pending list and the four libraries, and fails, naming each library and what it lacks, unless every library holds every cell and arc of the others and every cell that signoff judges (``[library] cells`` and ``[[cell]] name``, less the ``jostle:liberty:CELL/CORNER/present`` rows of ``signoff/pending``). A strict reader takes the TOML subset of the signoff files, and the report, histograms and run folder are checked for writing before the first run.
     - ``tests/corner_libraries.rs`` (``a_library_cut_after_one_cell_fails_before_any_run``), the unit tests ``libraries_of_a_corner_hold_the_same_cells_and_arcs`` and ``a_judged_cell_must_be_held_unless_excused`` in ``src/char/unseen.rs``, the reader tests in ``src/judged.rs``, and the ``unseen_`` cases of ``tests/cases/bad/cases.tsv``.
   * - P2
     - One ngspice output with a measurement replaced by ``failed`` was cached before it was read. Every later run failed with the same error and no simulation, also with a healthy ngspice, and the error named neither the deck nor the cache entry.
     - high
     - An output enters the cache only after its reader accepts it (``Bench::arc_results`` or ``pincap_results``), written to a temporary file and renamed. An unsettled point is a valid entry. A cached entry that no longer reads is run again. A failing deck is kept with its log in ``failures/KEY`` beside the cache, and the error names that folder and the cell, arc and points of the deck.
     - ``tests/ngspice_faults.rs``: ``a_failed_measurement_is_never_cached`` (a rerun with the real ngspice simulates the deck again and gives the report of a clean run) and ``an_ngspice_that_exits_1_stops_the_run_and_names_the_deck``. Unit tests ``an_output_is_cached_only_once_it_reads`` and ``an_unsettled_point_is_cached`` in ``src/char/measure.rs``.
   * - P3
     - ``jostle netlist`` accepts a garbled device line (it took ``(((`` as the model) and a cell with no pMOS, and writes a netlist whose header claims a 50 mV shift with nothing aged.
     - high
     - The netlist reader refuses, with file and line, an X line whose model is no name, or is a ``sky130_fd_pr__`` name that the kit does not define, a kit device parameter that is not a number, and an M line. Channels come from a list of the kit's devices, which a test compares with the kit's model files and cell netlists. An aged netlist, for ``netlist`` or a simulation, in which no pMOS is shifted is an error, instances of other subcircuits are refused, and ``netlist`` reads every cell before it makes a folder.
     - ``device_lines_must_name_kit_devices`` in ``src/spice/netlist.rs``, ``a_cell_without_pmos_is_no_aged_netlist_and_writes_nothing`` in ``src/spice/age.rs``, ``every_listed_device_is_defined_by_the_kit`` and ``every_device_of_the_kit_cells_is_listed`` in ``src/kit.rs``, and the ``netlist_`` and ``char_`` netlist cases of ``tests/cases/bad/cases.tsv``.
   * - P4
     - With an ngspice that hangs, jostle waited without a message. SIGINT ended jostle but left the ngspice child running with parent 1.
     - high
     - Every ngspice child is registered while it runs. On SIGINT, SIGTERM or SIGHUP the handler kills each one, starts no more, and exits with 130 and a message. A deck that has run for 10 minutes is reported with its deck file and label, again every 10 minutes, and is not killed.
     - ``tests/ngspice_faults.rs``: ``a_signal_ends_jostle_and_its_ngspice`` (SIGINT and SIGTERM, with no process left in the run folder). Unit test ``a_long_run_is_reported_each_period_and_ended_on_request`` in ``src/spice/run.rs``, at a period of 200 ms.
   * - P5
     - ``jostle lib --char D`` after ``jostle char ... --dvth 0,0.05 --char D`` characterises again at the four shifts without a word and overwrites the result in D. An unreadable result file also leads to a new characterisation.
     - medium
     - ``lib`` reuses a result whose shifts include the four library shifts and otherwise stops with the ``jostle char`` command to run. An unreadable result, a result of another cell or corner, and one whose tables do not match its index and shifts are errors naming the file, and only a missing result is characterised. The shifts of a corner are one model, so a cell with an arc that breaks the bound at any shift is left out of every library of the corner and listed once, with its arc and worst miss.
     - ``a_miss_at_the_largest_shift_leaves_the_cell_out_of_every_library``, ``the_worst_of_several_misses_is_named_in_either_order`` and ``a_whole_result_checks_and_a_broken_one_fails`` in ``src/char/mod.rs``, ``tests/corner_libraries.rs`` (``a_cell_that_misses_at_80_mv_is_left_out_of_every_library``, which also reuses a result at five shifts), and the ``lib_`` result cases of ``tests/cases/bad/cases.tsv``.
   * - P6
     - The run folder is the parent of ``--char`` plus ``run``, so two runs whose ``--char`` folders share a parent shared worker folders, and one could overwrite the other's deck before ngspice read it.
     - high
     - Worker folders belong to one run of one process (``run/PID-N/workerK``) and are removed when it ends. The cache stays shared, since entries are written whole and only after they read.
     - ``tests/ngspice_faults.rs``: ``two_runs_sharing_a_run_root_give_their_own_results`` (two concurrent ``jostle unseen`` runs at different seeds in one run folder give the reports of separate runs, and leave no worker folder).
   * - P7
     - When ngspice failed, the error named the worker folder, which by then held another deck, and came out only after the whole round had finished.
     - medium
     - The first failure stops the run. No further deck starts, decks still running are killed, and the error names the kept deck in ``failures/KEY`` with the cell, arc and points.
     - ``tests/ngspice_faults.rs``: ``a_failure_ends_the_running_decks_at_once`` (one deck hangs and one fails on two workers, and the third never starts) and ``an_ngspice_that_exits_1_stops_the_run_and_names_the_deck``. Unit test ``the_first_failure_starts_no_further_deck`` in ``src/char/measure.rs``, with the failing deck first and second.
   * - P8
     - The ``Command:`` line of a library leaves out ``--cells`` and ``--char``, so it does not write that library again.
     - low
     - The line repeats ``--cells`` when it was given and ``--char`` when it is not the default. ``--jobs`` does not change the library and is left out.
     - ``tests/corner_libraries.rs`` (``a_cell_that_misses_at_80_mv_is_left_out_of_every_library`` and ``a_library_of_the_default_cells_and_folder_has_a_short_command``).
   * - P9
     - A negative ``--dvth`` is refused as "must include 0". The write errors of ``histogram`` and ``unseen`` name no path, and ``unseen`` fails on its output only after all its runs. ``PDK_ROOT`` falls back to a default that the README does not give. A failed ``netlist`` leaves empty folders.
     - low
     - ``--dvth`` of ``lib`` and ``char`` takes negative numbers, so the range check answers ("shifts must lie between 0 and 0.3 V", or "not a characterised shift"). The outputs of ``lib``, ``unseen``, ``histogram`` and ``char`` are checked by making the folder and a temporary file there, which are then removed, before any simulation, and every read and write error names its path. ``PDK_ROOT`` is required. ``netlist`` makes its folder only once every cell has been read.
     - ``tests/bad_inputs.rs``, which runs the cases of ``tests/cases/bad/cases.tsv`` with no ngspice on the path and checks each message, that nothing was written and that the corpus ends within a minute, the tests in ``src/output.rs``, and ``shifts_lie_between_0_and_0_3_volts_with_0_among_them`` in ``src/char/mod.rs``.
   * - P10
     - A result is saved under the cell name alone. ``jostle char`` on a file whose subcircuit has a kit cell's name but edited devices overwrote that cell's result, and a later ``jostle lib`` reused it without a word. This was found while ``char`` learnt to read netlist files.
     - medium
     - Each result keeps a hash of the subcircuit text it was characterised from, and ``lib`` refuses a result whose hash differs from the cell's present netlist, with the ``jostle char`` command to run.
     - ``tests/corner_libraries.rs`` (``a_result_of_another_netlist_is_refused``), and the results written by the test helpers there, which must carry the kit netlist's hash to be reused.

Domino cells
------------

S1 was found while ``jostle size`` was written, D1 and D2 while domino_or4 was characterised, and D3 in a transient of both cells.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan expects the OUT fall of precharge to be the slower edge, since the output inverter is skewed four to one for a fast rise. With every pMOS shifted by 80 mV, domino_or4 at 0.3368 pF gives an OUT rise of 1.5006 ns and an OUT fall of 1.4334 ns, so the rise sets max_capacitance. Fresh, the same cell gives 1.3460 ns and 1.4336 ns. The sky130 hvt pMOS is weak enough that four times the nMOS width only just outruns the nMOS, and the shift turns the order round.
     - low
     - max_capacitance is set by the slower of both edges as measured at the largest shift, and the netlist header names that edge.
     - ``the_slower_edge_wins_in_either_order`` in ``src/domino.rs``, and ``max_capacitance_agrees_with_a_transient_of_its_own`` in ``tests/domino.rs``, which requires the rise to be slower at 80 mV and the fall to be slower fresh.
   * - D1
     - The plan takes the every-input-high group as the fastest evaluation, for minimum-delay checks. The state scan of domino_or4 at 0.1225 ns and 12.98 fF gives 138.43 ps with every input high and 137.46 ps with three inputs high, fresh, and 145.19 ps against 144.08 ps at 80 mV. A hold check would take the every-input-high group and miss 1 ps.
     - low
     - The fastest state of each edge in the scan gets a group of its own beside the every-input-high group, so domino_or4 has seven CLK groups.
     - ``domino_clock_groups_are_single_inputs_every_input_and_the_fastest`` in ``src/char/mod.rs``, and signoff's arcs check of the three-high group.
   * - D2
     - The default group took, at each point, the slowest state's delay and that state's slew. At 1.4 ns CLK slew and 0.5 to 3 fF the every-input-high evaluation comes within 2.5 ps of the one-input delay, with a slew about 4.6 ps larger, so the default slew jumps where the two delays cross. Once insertion also held the default group, domino_or4 grew to a 24 x 27 index in four rounds and still missed by 6.6% (44.80 ps against 42.03 ps), and an earlier unseen run without that check found 4.85%.
     - medium
     - The default group holds the largest delay and the largest slew of its states, each taken on its own, and insertion and pruning hold it to the same limits as every state.
     - ``the_slowest_state_is_held_where_the_states_cross`` and ``largest_delay_and_slew_are_kept_in_either_order`` in ``src/char/mod.rs``, ``largest_delay_and_slew_are_taken_edge_by_edge_in_either_order`` in ``src/char/unseen.rs``, and the unseen stage of ``make check``.
   * - D3
     - An input that falls while CLK is high leaves OUT at 1, where the Liberty function and the Verilog model give 0.
     - medium
     - None in the models. The README gives the input rule.
     - calc stops on such a VCD (``domino_node_follows_phase_and_history``).
   * - P11
     - Two runs that share a missing run folder both make it in their write check, and the first to clean up removes it between the other's mkdir and its test file, so the other stops with "cannot write in .../run: No such file or directory". A clean-clone CI run at 34ba1c6 failed this way in ``two_runs_sharing_a_run_root_give_their_own_results``.
     - medium
     - The write check makes the folder again when it vanishes between the two steps, at most five times. Cleanup removes only empty folders, so a folder in use is never taken away.
     - ``checks_that_share_a_missing_folder_all_pass`` in ``src/output.rs`` (four threads, 200 rounds; it fails at once with a single try), and ``two_runs_sharing_a_run_root_give_their_own_results`` in ``tests/ngspice_faults.rs``. The test later failed once with "File exists", when the folder that ``create_dir_all`` found made was removed before it looked again. That error is now taken for the same race and retried.

Three-state cells
-----------------

The cases below were found while ebufn_2 was characterised, T2 and T3 in part by one reviewer who read the three-state benches with the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - signoff places the table load itself on Z, while OpenSTA adds Z's own capacitance to the net load that it looks up (3.25 fF for a 0.5 fF port load with the kit's library). The tables of Z, indexed by the whole net as row 5 asks, are then faster than signoff's runs at light loads. In signoff's run on the libraries of commit cef81c7, 33 of its 1464 arcs items missed, all on A to Z and the enable group of ebufn_2, for example the enable rise at 80 mV, 0.5586 ns and 3.535 fF: 204.02 ps in the table against 258.80 ps.
     - high
     - None in the project. The tables stay as OpenSTA reads them, and the four rows of signoff's items on Z stand on ``signoff/pending`` with reasons that begin with ``tool:``. The pending gate accepts such a row only for the delay or slew of one named cell. The unseen check stands in for these items.
     - ``signoff_misses_on_z_come_from_its_load`` in ``tests/three_state.rs``: at four of those points jostle's bench gives signoff's figure within 5% or 2 ps with signoff's load, and the table's figure with Z's capacitance taken off. ``scripts/test_checks.sh`` holds the tool-row cases of the pending gate.
   * - T2
     - A disable group with cell_rise and cell_fall alone makes OpenSTA print Warning 1210 (missing rise_transition and fall_transition). A first fix wrote there the time in which the driver's current falls from 80% to 20% of its enabled value, up to 597 ps at 1.5 ns TE_B slew. A reviewer found that OpenSTA takes that figure as the fall slew of Z when it keeps the worst slew of the net: with two ebufn_2 of opposite enables and an inv_1 on the net, the inv_1 delay grew from 50.3 ps to 150.1 ps, where the transistor circuit gives 39.0 ps.
     - high
     - The disable group's slew tables hold zero, as the kit's do, because the driver makes no edge when it turns off. A zero never wins the worst-slew merge, and OpenSTA reads the tables without a warning.
     - ``opensta_and_yosys_read_it_at_every_kit_header`` in ``src/liberty/writer.rs`` (zero disable slews, no warning), ``disable_points_take_one_to_z_from_the_output_high`` in ``src/char/measure.rs``, and the liberty check of signoff at the four corners.
   * - T3
     - Z's charge with the driver off depends on A, because one transistor of the output stack stays on and adds its inner node: 2.51 fF with A low, 3.18 fF rise and 2.89 fF fall with A high. A reviewer then timed one ebufn_2 driving a net that holds an idle ebufn_2 and an inv_1 (A at 10 ps slew). The idle pin slows the rise like 1.07 fF with its A high and 3.09 fF with its A low, and the fall like about 3.6 fF and 1.05 fF, because its inner node charges late and barely moves the 50% point. With the one figure of 3.035 fF that OpenSTA adds, the rise is 17.6 ps (21.6%) slow against the circuit with the idle A high, and the fall 2.2 ps fast. The path stage then found the own design's path to y_shared 11.1% slow with the idle A high (the ebufn_2 stage +11.4%).
     - medium
     - Z's one capacitance is now the capacitor that gives an idle ebufn_2's 50% delay, as the mean over both edges, both levels of its A and external loads of 7 fF and 50 fF, at each shift (2.409 fF fresh, 2.354 fF at 80 mV), and the Z tables are indexed by the external load plus that figure. The ebufn_2 rise is now +7.6% with the idle A high and -5.0% with it low, the fall -5.4% and +1.5%, and the path to y_shared +8.3% and -1.5% (path stage at commit 9c03254). A reviewer measured that the slew sees the idle pin otherwise (3.40 fF with A high and 2.55 fF with A low on the rise), so no one figure serves delay and slew. Calc's ageing of the rise (12.80 ps) lies between ngspice's with the idle A high and low (11.29 and 13.87 ps), and the path stage holds such arcs to that band (row W2).
     - ``idle_pin_figure_gives_the_idle_delay_on_a_plain_deck`` and ``off_state_capacitance_agrees_with_small_signal_average`` in ``tests/three_state.rs``, and the path stage, whose runs through ``shared`` vary the idle driver's A.

Complex kit cells
-----------------

The case below was found while o21ai_2, mux2i_1 and xnor2_1 were characterised.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The default group of a non-unate arc held the larger of two states' delays, and the two fall delays of xnor2_1 B to Y cross near 1.4 ns and 50 fF at a place that moves with the shift. Aged minus fresh delay of the default fall group then bent sharply there, and after four rounds of insertion a midpoint still missed by 1.21 ps. mux2i_1 S to Y showed the same at 0.90 ps, inside the bound.
     - medium
     - A non-unate arc has one group without ``when`` for each sense, each holding the slowest state of that sense, beside the groups with ``when`` and ``sdf_cond``, as the kit writes xnor2_1. No group holds the slowest across senses, and insertion and pruning add a default state only for a sense with two or more states. xnor2_1 is in the four libraries.
     - ``each_sense_has_its_own_default_of_its_own_states`` and ``states_of_two_senses_that_cross_get_no_default_across_them`` in ``src/char/mod.rs``, ``xnor2_groups_follow_its_function`` and ``mux2i_select_has_a_group_without_when_per_sense`` in ``tests/cell_view.rs``, ``each_group_without_when_is_compared_with_its_own_sense`` in ``src/char/unseen.rs``, ``a_pin_pair_has_one_group_without_when_per_sense`` in ``src/liberty/writer.rs``, and the unseen stage of ``make check`` (see Library repairs below for the figures).

Library repairs
---------------

A review of the libraries found the cases E1, K1 and M1. One reviewer then read the new insertion method (rows M2 to M6), and S2 and E2 were found while the repairs were made.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - ``jostle unseen`` passed libraries in which one value of the 20 mV or 50 mV library was doubled, because its points sample a few dozen entries of each table.
     - high
     - Before it draws a point, ``unseen`` compares every entry of every delay and slew table at every shift with the quadratic through the same entry at the other three shifts, within 5% or 2 ps of the quadratic's value, and fails naming the library, cell, group, table and entry. Groups are matched by pins, timing type, ``when`` and sense.
     - ``tests/unseen_entries.rs``, which doubles an inner entry of nand3_1 A to Y cell_rise and the last entry of inv_1 A to Y fall_transition in each of the four libraries and requires a failure before any deck is written, and the unit tests of ``src/char/entries.rs``.
   * - E2
     - The entry gate cannot see an error shared by all four shifts, or one that is quadratic in the shift, and a doubled entry under about 1.6 ps stays inside the 2 ps floor. Doubling each of the 195056 entries of the libraries of commit cef81c7 one at a time, 23 doublings passed, all cell_fall entries under 1.6 ps of kit cells at slow input and light load.
     - low
     - None. The 2 ps floor is the specification's bound, and an error common to every shift is the unseen check's to find.
     - The unseen stage of ``make check``, which compares the tables with direct runs.
   * - K1
     - The keeper length of both domino cells was written as 0.329297 um, off the kit's 5 nm manufacturing grid, so the cells could not be drawn as characterised.
     - medium
     - ``jostle size`` puts L on the nearest grid value, measures the ratio there, and changes W on the grid only if the ratio misses 15% by more than 0.5%. Both cells now have W 0.42 um and L 0.33 um at a ratio of 14.93%, and their max_capacitance (0.336770 pF) did not change.
     - The grid tests of ``src/domino.rs``, and ``every_size_in_the_written_netlists_lies_on_the_grid`` and the keeper operating point in ``tests/domino.rs``.
   * - M1
     - The sample stage of CI (nand3_1 characterised afresh at four shifts) took 1249 to 1577 s on 2 cores, with nand3_1 spending 25176 transients for tables of 6152 values a library.
     - high
     - Insertion checks every simulated point between grid points, prunes in every round, and splits one axis where its curvature explains the miss (see Table index in ``doc/characterisation.rst``). Delay and slew decks set each point by ``alter`` without ``reset`` and hold up to 48 points. nand3_1 now spends 18556 transients.
     - The elapsed time of the sample stage of ``make check``, and the benchmark in ``doc/characterisation.rst``.
   * - M2
     - The budget of the new method was estimated, not measured.
     - high
     - Measured, and the aim is not met. The sample stage took 789 s held to 2 cores while six other cores characterised the libraries, 761 s in the clean-clone CI run of commit cdf45b3, 757 s in that of commit 6e6db48 and 753 s in that of commit 24f766f, which also fits nand3_1, against 1249 to 1577 s before and an aim of 12 minutes (720 s). The stage is about 1430 s of work for one core, so only fewer transients will bring it clearly below the aim. It is held by the elapsed time that CI prints, and by no gate.
     - The elapsed time that the sample stage prints.
   * - M3
     - Setting points by ``alter`` on the input, the load and the gate sources would break the domino and three-state benches, whose clock, hold and data sources also change from point to point.
     - medium
     - Only the delay and slew deck uses ``alter``. The pin capacitance, domino and three-state benches keep ``alterparam`` and ``reset``.
     - ``points_set_by_alter_agree_with_decks_of_their_own`` in ``tests/char_checks.rs``, and the domino and three-state tests.
   * - M4
     - The first axis rule split the second axis on every miss of four times its limit or more, whatever that axis's curvature, and took an axis of two lines as flat. mux2i_1 S to Y in round 0 would split 6 load intervals where a slew split alone explains the miss.
     - medium
     - The second axis is split only when halving the first would leave the miss over its limit and the second part alone is over half the limit. An axis of two lines is unknown, so both are split.
     - ``the_larger_curvature_is_split_and_the_other_when_needed`` in ``src/char/grid.rs``, and ``midpoint_limit_is_half_the_bound_on_the_bent_axis`` in ``src/char/mod.rs``.
   * - M5
     - Six rounds instead of four cost 44% more points on arcs that end with misses, such as mux2i_1 S to Y in a simulation of the method.
     - medium
     - Four rounds after the first check, as before.
     - ``MAX_ROUNDS`` in ``src/char/mod.rs``.
   * - M6
     - A merged cell holds the points of its dropped line only on its edges, not inside it, so counting them as the cell's check would leave a cell with no run inside.
     - low
     - Only a run strictly inside a cell counts as its check.
     - ``a_merged_cell_keeps_its_runs_as_checks`` and ``a_miss_on_a_grid_line_splits_only_the_other_axis`` in ``src/char/mod.rs``.
   * - S2
     - Halving the transient step at 0.65 ns and 8 fF moves the nand3_1 A to Y fall slew by 0.166 ps, and at 1.0 ns by 0.108 ps, where the step rule aims at 0.1 ps. The step there is 9.5 ps, near the 10 ps ceiling, while points at lighter loads get finer steps.
     - low
     - None yet. The move is under a tenth of the 2 ps bound, and a finer ceiling would make every large-load point dearer. It stands on ``signoff/pending`` as ``step:sky130_fd_sc_hd__nand3_1``.
     - ``halving_the_step_at_slow_slews_and_middle_loads_is_listed_where_it_moves`` in ``tests/char_checks.rs``, which fails when the move exceeds 0.1 ps without the row, or stays under it with the row.

Reliability probes of the library review
----------------------------------------

The review of the libraries also probed the runs with stand-in ``ngspice`` programs that fail, print plausible figures that are wrong, hang or fork, and with interruptions. It found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With a stand-in ``ngspice`` first on PATH whose points never settle, every deck that it ran was cached, because an unsettled point counted as a valid result and the key named only the deck and the model file. A healthy ngspice then read the same unsettled outputs back and failed with no new run. Wrong but plausible figures (every delay doubled) were answered from the cache to the healthy ngspice in the same way.
     - high
     - The key adds the identity of the ngspice first on PATH, found as execvp finds it: the first line of its ``--version`` output that names ngspice, and the size and modification time of its file. The decks run that same file. An output is cached only when every point in it passes its checks, so a deck with an unsettled point is simulated again by a later run.
     - ``tests/ngspice_faults.rs``: ``a_point_that_fails_its_checks_is_never_cached`` and ``the_cache_key_names_the_simulator``, where a run with the real ngspice in the same run folder must simulate again and give the report of a clean run. Unit tests ``the_first_executable_on_path_is_found`` and ``the_identity_follows_the_version_size_and_time_of_the_program`` in ``src/spice/run.rs``, and ``an_output_is_cached_only_when_every_point_passed`` and ``the_key_names_the_deck_the_models_and_the_simulator`` in ``src/char/measure.rs``.
   * - Q2
     - An ``ngspice`` wrapper script that waits for a child left the child running after SIGINT or SIGTERM, and after a failure that ended the other decks, while jostle reported the runs as ended. Only the script itself was killed.
     - high
     - Every run starts in a process group of its own. When the run finishes, fails or is ended, the whole group is killed before its leader is reaped, so that no other process can take the group's id in between.
     - Stand-in ``fork`` in ``a_signal_ends_jostle_and_its_ngspice`` and ``a_failure_ends_the_running_decks_at_once`` in ``tests/ngspice_faults.rs``. Unit tests ``an_ended_run_takes_the_children_of_its_program_along`` and ``a_finished_run_leaves_no_process_behind`` (a stand-in that exits and leaves a sleep running) in ``src/spice/run.rs``.
   * - Q3
     - A write that failed part way, as on a full disk, left a cut library under the library's own name. Results, reports, histograms, Verilog models and netlists were written the same way.
     - high
     - Every output goes through one write function, which writes a temporary file in the same folder, syncs it and renames it over the path. On an error the temporary file is removed and the old file stays. ``jostle netlist`` and the run cache now use it too.
     - ``a_write_cut_short_keeps_the_old_file_whole`` in ``tests/cli.rs`` (``jostle histogram`` under a file size limit of 1 KiB, which fails the write as a full disk does). ``a_write_replaces_the_file_whole_and_leaves_no_temporary`` and ``a_write_that_cannot_finish_keeps_the_old_file_and_no_temporary`` in ``src/output.rs``.
   * - Q4
     - SIGINT left the worker folders ``run/PID-N`` behind. ``jostle size`` left ``jostle-size-PID`` in the temporary folder on a signal, and on an error after the sizing, such as an output that cannot be written.
     - medium
     - Worker folders and the scratch folder of ``size`` are removed when they go out of scope, on an error as well, and the signal handler removes all of them. Folders and output files are made under a lock that the handler takes before it removes them, so nothing appears after the cleanup and no write is cut by it. A failed deck of ``size`` is kept alone in ``failures/KEY`` of the scratch folder, because the error names it.
     - ``a_signal_ends_jostle_and_its_ngspice``, ``a_signal_leaves_no_run_folder_of_char_or_size`` (``jostle char`` and ``jostle size`` under SIGINT) and ``a_failed_size_keeps_only_the_failed_deck`` in ``tests/ngspice_faults.rs``. ``a_scratch_folder_goes_on_every_way_out`` in ``src/output.rs``.
   * - Q5
     - The progress line of ``char`` and ``lib`` gave the points of one batch and the elapsed time, with no count of decks or cells and no estimate of the time left.
     - low
     - The line gives the cells done of those that the command characterises, the decks and points done of the batch, and indicatif's estimate of the time that the batch has left.
     - ``the_progress_line_counts_cells_and_decks`` in ``src/char/measure.rs``, which also checks the layout. The line is drawn only on a terminal, and no test reads it there.

Input probes of the library review
----------------------------------

The review of the library also fed the commands bad netlists, facts and numbers. In the cases below jostle went on to simulate, or printed a result, and then failed on a later symptom or not at all, so its message did not name the cause.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q6
     - A domino netlist whose precharge fact was missing or misspelt (``* jostel``, ``* Jostle``) was read as a static cell, benched as one, and failed only after minutes with points that did not settle.
     - high
     - A comment whose first word is a near miss of ``jostle`` is refused with its file and line. A near miss is the word in other case, or with one letter missing, wrong or added, or two neighbouring letters swapped, and a word that goes on past the whole of ``jostle`` (``jostles``) is not one. A cell without a precharge fact is refused, naming the precharge pMOS and its line, when its devices hold a domino stage. That is a pMOS from VPWR to an inner node whose gate also gates an nMOS on a path of nMOS from that node to VGND, where another nMOS of the path is gated by a net that drives no pMOS of the node's pull-up, which a static inverter such as the one inside buf_1 never has.
     - ``a_near_miss_of_the_fact_mark_is_refused`` and ``a_domino_stage_without_its_precharge_line_is_refused`` in ``src/char/cell.rs``, ``a_footed_stage_is_found_by_connection``, ``near_shapes_are_no_domino_stage`` and ``no_kit_cell_of_the_libraries_is_a_domino_stage`` in ``src/char/topology.rs`` (inv_1, nand2_1, buf_1, nand3_1, o21ai_2, mux2i_1, xnor2_1, clkinv_8, ebufn_2, inv_16 and every other subcircuit of the kit netlist), and the ``char_domino_`` cases of ``tests/cases/bad/cases.tsv``.
   * - Q7
     - ``jostle lib --cells FILE.spice`` looked for the saved result at ``--char``, corner and the netlist path as given, plus ``.json``, which for an absolute path is beside the netlist. ``char`` saves it under ``--char`` by the subcircuit name, so the cell was characterised again on every call.
     - medium
     - ``lib`` reads every netlist first and looks for a result under ``--char`` by the subcircuit name, as for a named cell. The ``jostle char`` command that it gives for a stale result names the file, and a cell given twice, once by name and once by file, is refused.
     - ``the_result_of_a_netlist_file_is_found_under_char`` in ``tests/corner_libraries.rs``, and the cases ``lib_file_cell_result_under_char`` and ``lib_file_and_name_of_one_cell`` of ``tests/cases/bad/cases.tsv``.
   * - Q8
     - A W or L of zero or below and an input port that gates no device were reported as points that did not settle. An inverted three-state condition printed the capacitance of the output with the driver off and then failed as a hold switch that did not hold.
     - medium
     - The netlist reader refuses a W or L written as a number that is not above zero, naming the device and line. An input that drives no transistor gate is refused with its pin line. Each three-state output is evaluated at switch level in every input state before any bench, and must be off where its condition holds and driven to its function elsewhere. An inverted condition is named as such, and an output whose level the switches cannot settle is refused.
     - ``device_lines_must_name_kit_devices`` in ``src/spice/netlist.rs``, ``device_faults_are_named_before_any_bench`` in ``src/char/cell.rs``, ``an_input_that_gates_nothing_is_named``, ``switch_levels_of_a_three_state_buffer`` and ``a_three_state_condition_must_match_the_devices`` in ``src/char/topology.rs``, and the cases ``char_zero_width``, ``netlist_negative_length``, ``char_floating_input`` and ``char_inverted_three_state`` of ``tests/cases/bad/cases.tsv``.
   * - Q9
     - ``jostle dvth --t 1e300`` printed 3.5e48 mV, and ``--years 1e302`` said that the stress time must be at least 0 s.
     - low
     - A shift above 1 V is refused as outside the model, and a lifetime whose time in seconds overflows is named as infinite.
     - ``a_shift_above_one_volt_is_outside_the_model`` and ``an_infinite_time_is_named`` in ``src/nbti.rs``, and the ``dvth_`` cases of ``tests/cases/bad/cases.tsv``.

First command and documents of the library review
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q10
     - The README's first command characterised all eleven cells from nothing, about 10 hours on one core and 1.8 hours on six, with one line of output in the first 100 s.
     - medium
     - The README says that ``lib/`` holds the released libraries, gives a first command of one cell (``--cells sky130_fd_sc_hd__inv_1``), which took 73 s on six cores, and states that all eleven cells took about 60 minutes on 8 cores. The progress line counts cells and decks and estimates the time left (row Q5).
     - The measured run of the first command from an empty ``out/``, and the benchmark in ``doc/characterisation.rst``.
   * - Q11
     - The domino netlists' header called the inv_16 input capacitance the load of the benches, but char sweeps its own load index, and only the sizing rules and audit use that figure.
     - low
     - ``jostle size`` writes the line as the load that the sizing rules and audit use, and both netlists were written again (their subcircuits, and so their results, are unchanged).
     - The committed ``cells/domino_or4.spice`` and ``cells/domino_or8.spice``, and ``tests/domino.rs``.
   * - Q12
     - The characterisation guide named the slowest and fastest domino states from a scan at one point. At other points they differ: domino_or8 evaluation is slowest with every input high at 0.42 ns and 30 fF, and two inputs high is faster there than the three-high group kept as the fastest.
     - low
     - The guide gives, from a run over the kit grid fresh and at 80 mV, which states are slowest and fastest, that the default group holds the slowest at every point of that run, and that the kept fastest group is within 3.70 ps or 0.19 of the bound of the fastest state.
     - ``cargo run --release --example domino_states domino_or8 6``, and the unseen stage, which compares the default clock group with every number of high inputs.

Fitted polynomial
-----------------

Findings 26 to 30 were raised against the plan's polynomial section before the fit was built, the first by measuring the committed tables and the others by one reviewer who read the changed section against them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - Eq. 3 and 4 are linear in dVth. A line through the four shifts of each table entry missed aged minus fresh delay by more than 1 ps at 5,507 of 22,926 delay entries (5.9 ps at worst, on rises of mux2i_1, ebufn_2 and buf_1 at large loads), while it held every entry within 0.31 of the 5% or 2 ps bound.
     - high
     - The slides' form is gated at 5% or 2 ps at the unseen points, and its aged minus fresh error is reported per table. The aged-minus-fresh bound stays with the tables, which calc uses.
     - ``a_fit_that_misses_its_bound_fails_the_point_and_its_aged_minus_fresh_does_not`` and ``the_fit_is_evaluated_at_each_point_of_its_own_group_and_edge`` in ``src/char/unseen.rs``, and the aged minus fresh columns of ``doc/results/fit_tt.md``, where no delay table of the fit holds aged minus fresh within 1 ps (21.71 ps at worst at the simulated points and 8.64 ps at the unseen points).
   * - 27
     - One dVth squared term per piece cannot follow curvature that changes with load. nand2_1 A to Y rise at 10 to 23 ps and 69.7 to 166.6 fF needs 0.00123 ps/mV² at one load and 0.00292 at the other, so the best single coefficient misses aged minus fresh by 0.86 ps.
     - high
     - No extended form is written or used. As a study, each delay table's pieces are refitted with dVth², dVth²·C and dVth²·t added, and the report gives that refit's worst aged minus fresh error beside the slides' form's.
     - ``aged_minus_fresh_of_the_fit_and_of_the_study_match_a_hand_least_squares_line`` in ``src/char/fit.rs``, and the study column of ``doc/results/fit_tt.md``, where the study's worst is 21.71 ps against 21.71 ps for the slides' form and its median 3.70 ps against 4.21 ps.
   * - 28
     - One-interval pieces leave terms undetermined. Loads scale to {-1, 0, 1}, where C³ equals C, so the SVD splits the slope between them, and a piece that matched its points within 1.2 ps read 71 ps off at 94 fF.
     - high
     - A piece spans at least two intervals on each axis, a rank below the number of terms is an error for the table, and each piece is checked at the quarter points of its intervals against the tables' own interpolation.
     - ``loads_of_three_values_are_refused_as_rank_deficient``, ``an_index_of_two_intervals_determines_every_term_and_one_of_one_interval_is_refused`` and ``the_solve_recovers_a_polynomial_of_known_coefficients`` in ``src/char/fit.rs``.
   * - 29
     - The unseen points cannot reach most pieces (24 points an arc against 239 pieces of inv_1 A to Y rise in the plan's first form), and the fit file outgrows the libraries (61,424 coefficients of the extended form, 4.5 MB against 3.0 MB for all four libraries).
     - medium
     - The quarter-point check covers every piece without a run, the report counts the pieces that hold no unseen point, the slides' form alone is written, and the file must be no larger than one library.
     - The pieces-without-an-unseen-point column of ``doc/results/fit_tt.md``, and ``the_fit_file_is_no_larger_than_one_library`` in ``tests/fit_file.rs``.
   * - 30
     - The slides' range lies outside the grid. nand2_1 A to Y had no runs at 0 to 0.5 fF, 1.85 to 2 fF or 88 to 110 ps, so 47% of the points drawn in the slides' range fell outside the fit's domain.
     - medium
     - ``jostle single-fit`` runs this one arc on its own grid of 0 to 2 fF by 10 to 110 ps at the four shifts, fits one set of Eq. 3 and 4, and checks it at 24 unseen points inside the range, beside the piecewise fit where the two ranges meet.
     - ``doc/results/single_fit_tt.md``, the single-fit command of the unseen stage, and ``points_lie_inside_the_range_and_clear_of_the_grid`` in ``src/char/single.rs``.

calc
----

Findings 21 to 25 were raised by one reviewer against the plan's calc section before calc was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Two ebufn_2 on one net with the enable toggled every 2 ns. The shared net is z from 2037 to 2091 ps and the NAND2 it drives is x from 2082 to 2151 ps, and any x or z on a relevant net was an error, so calc stopped on every three-state bus in use.
     - high
     - z keeps the last driven value, x no longer than ``--x-limit`` (1 ns) keeps the value from before, and both are listed in the instance report. A longer x stays an error.
     - ``z_keeps_the_last_driven_value_and_is_counted`` and ``x_up_to_the_limit_keeps_the_value_from_before`` in ``src/calc/activity.rs``, and ``an_x_just_past_the_limit_fails`` in ``tests/calc_cli.rs``, where the own design's shared net is x for 18 ps at each enable change and calc passes with ``--x-limit 18p`` and stops with ``17p``.
   * - 22
     - No check fails when calc applies no ageing. c17 aged at 59 to 69 mV is 4 to 6% slower than fresh, so halving every shift (-3.1%) or taking gate-high time as stress (+0.3%) still passes a 10% path check, and the OpenSTA comparison uses ``--shift``.
     - high
     - alpha and dVth of named pMOS are compared with hand values worked out from the testbench patterns. The path's aged minus fresh is compared arc by arc with the transistor-level aged and fresh runs within 1 ps.
     - ``tests/calc_hand.rs``: the pMOS on c17's N7 (alpha 2/3), a pMOS on the NAND of N3 and N6 (alpha 1/4, where gate-high time would give 3/4) and the pMOS of mux2i_1 on its inverted select (alpha 1/4), each within 0.005 in alpha and 0.15 mV in dVth. The path stage compares each arc's ageing on every timed path of c17 and the own design with aged and fresh ngspice runs of the whole design within 1 ps (``judge_fails_each_gate_on_its_own`` and ``the_ageing_bound_holds_just_inside_a_picosecond_and_not_past_it`` in ``src/calc/path/figures.rs``). c17 holds within 0.83 ps, and one path of the own design misses and is listed (row W1).
   * - 23
     - Ordinary nets fall below the index. inv_1 into one ebufn_2 A pin gives a fall slew of 8.66 ps under the 10 ps first index, and c17 outputs with no port load fall under 0.5 fF.
     - medium
     - calc extends the first interval below the index as OpenSTA does and counts each such lookup in the instance report. A lookup above the last index value is an error that names the instance. The port load defaults to 5 fF.
     - ``lookup_below_the_index_extends_the_first_interval_and_is_counted`` and ``lookup_just_past_the_last_index_value_fails`` in ``src/calc/library.rs``, ``a_slew_above_the_index_names_the_instance`` in ``src/calc/delay.rs``, and the own design in the calc stage, where the inv_1 into u_second's A pin falls in 8.67 ps at 0 mV, under the 10 ps first index, and calc agrees with OpenSTA there.
   * - 24
     - One IOPATH per sense swaps non-unate fall delays. OpenSTA applies ``(IOPATH (posedge S) Y ...)`` to every group and takes the value by output edge, so mux2i_1 S rise to Y fall would get 94.5 ps instead of 55.5 ps.
     - medium
     - One IOPATH per input edge, with the rise value from the arc that ends in a rise and the fall value from the arc that ends in a fall, all four read back with ``report_dcalc``.
     - ``tests/calc_sdf.rs``, which reads the four S to Y arcs of mux2i_1 back with ``report_dcalc`` on ``tests/cases/calc_sdf_mux.v`` (each within 0.0005 ps of calc's) and shows that one ``IOPATH`` without an edge fails the check, and ``a_non_unate_arc_gets_one_iopath_per_input_edge`` in ``src/calc/sdf.rs``.
   * - 25
     - Icarus VCDs start at x, and one timestamp is unordered. With ``-gspecify`` every cell output is x until its first delay, so calc would stop at time 0, and a domino input lowered at the instant CLK falls may be listed before CLK.
     - medium
     - The window starts when every relevant net is first 0 or 1, and calc prints that time. The changes of one timestamp are applied together.
     - ``a_window_before_every_net_settles_fails`` in ``tests/calc_cli.rs``, ``domino_node_follows_phase_and_history`` in ``src/calc/activity.rs`` (an input that falls with the clock is legal, one that falls while it is high stops calc), and the calc stage, where c17's window starts at 0.117 ns.

Transistor-level path
---------------------

Rows W1 and W2 were found by the path stage. One reviewer read the rules tried for W1 and the band of W2 before they were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - calc looks every arc of an instance up at its largest dVth. On the own design's y_sum rise, mux2i_1 ``_4_`` S rise to Y rise ages 29.14 ps in calc and 27.13 ps in ngspice (+2.02 ps against the 1 ps bound), because the pMOS on S shift 70.35 mV while the two pMOS that charge Y shift 59.0 and 69.0 mV. With every pMOS of ``_4_`` at 70.35 mV ngspice ages the arc 29.34 ps, so the tables are right.
     - medium
     - None that holds. The mean dVth of the pMOS that conduct from VPWR to the rising node (64.0 mV) gave -1.05 ps, and a reviewer found that every pMOS on at the end would also count cut-off devices (o21ai_2 B1 fall, +1.81 ps at 20 fF). Sensitivities of each arc's delay to each pMOS, measured in ngspice at four index points, brought y_sum rise to -0.22 ps but left y_mux rise and y_sum fall at -1.25 ps and two o21ai_2 and mux2i_1 arcs on y_carry at -1.66 and -1.70 ps. ngspice ages the same mux2i_1 arc 27.13 to 28.61 ps on different paths, because the gates it drives sit at other levels (the arc is 264 to 277 ps fresh), and one pin capacitance cannot follow that. The largest dVth is kept, and neither rule was merged.
     - The path stage, where ``path:ageing:calc_own_y_sum_rise`` stands in ``signoff/pending`` with its figures. The same arc holds on y_mux rise, y_sum fall and y_carry fall (+0.99, +0.99 and +0.53 ps).
   * - W2
     - ngspice ages u_first A rise to Z rise 11.29 ps with the idle ebufn_2's A high and 13.87 ps with it low, 2.58 ps apart, while calc's figures cannot depend on that level. No static figure can hold 1 ps of both.
     - medium
     - ``jostle path --vary INPUT`` runs the path at each level of an input that only moves a load. The path delay must hold 10% at every level, and each arc's ageing must lie within 1 ps of the band of ngspice's over the levels, which is ngspice's one value where nothing is varied.
     - ``ageing_is_held_to_the_band_of_the_levels_just_inside_and_just_past_it`` and ``the_path_must_hold_at_every_level`` in ``src/calc/path/figures.rs``, and the path stage's runs of y_shared and y_load with ``--vary a``.
