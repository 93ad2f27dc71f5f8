Design review
=============

Before any design work the plan went through a design review that worked concrete cases through it with only the specification and the plan at hand. Each finding below comes with a case that breaks the plan, and the plan was then changed as the fix column says. Findings 12 to 15 were raised later against the same plan and are kept here in the same form. A part marked "not built yet" stands on ``signoff/pending`` until it lands with the test named.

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
     - The fit is split along grid lines until every piece holds the bound at its midpoint runs. Variables are scaled to [-1, 1], the weighted matrix is solved by SVD with weights 1/max(\|value\|, 40 ps), and a polynomial miss is gated on its own without removing tables that passed.
     - Not built yet: the fitted polynomial.
   * - 2
     - signoff simulates ``build/netlists/CORNER/CELL.sp`` at every corner, but CI characterises only the sample, so most cell and corner pairs have no netlist and every landing fails.
     - high
     - ``jostle netlist`` writes every aged netlist without simulation, before signoff runs.
     - The netlist stage of ``make check``, which runs ``jostle netlist`` at the four corners before the signoff stage.
   * - 3
     - Three-state enable measured with Z starting at mid-rail. Z at 0.9 V is already at 50% and never crosses 20% or 80%, so the slew is missing and ebufn_2 drops out of the library. signoff starts an enabled output at the other rail.
     - high
     - Z is held at the other rail through a switch that opens before the TE_B edge, and one grid point is compared with signoff before the grid is filled.
     - Not built yet: ebufn_2 characterisation.
   * - 4
     - Three-state disable into 1 kohm. The pull-up delivers about 92 uA, so Z sits near 0.1 V before TE_B moves and "Z left its rail by 10%" is true at once.
     - high
     - Z is held 10% of VDD from the driven rail by a source, and the disable time ends when the current the cell drives into Z falls to 10% of its enabled value.
     - Not built yet: ebufn_2 characterisation.
   * - 5
     - ebufn_2 driving one nand3_1 pin. OpenSTA looks up 7.86 fF including Z's own 2.75 fF and reports about 131 ps, where the circuit gives 106 ps. Comparing report_checks on calc's SDF with calc only repeats calc's own values.
     - high
     - Z tables are indexed by the external capacitance plus Z's own, as the kit's are. calc adds the driver pin capacitance, and calc is compared with OpenSTA's own delay calculation without SDF on a design with a net driven by ebufn_2.
     - Not built yet: ebufn_2 characterisation and calc.
   * - 6
     - Every sensitising side state of the domino CLK arcs. domino_or8 CLK rise and fall have 255 states each, which gives 518 tables and 356 core-minutes at one corner.
     - high
     - CLK rise has one table per input with that input alone high. CLK fall has one table at its slowest state, found by a one-point scan. domino_or8 needs 17 tables.
     - Not built yet: domino cells (see also row 12).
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
     - Not built yet: calc and audit.
   * - 11
     - ABC maps y = en & (a | b | c | d) onto domino_or4 with en on CLK. When a rises and falls again, OUT stays high while the Verilog model gives 0.
     - medium
     - The domino cells carry ``dont_use : true``, and CI fails when a mapped netlist holds a domino cell that its source did not place.
     - The map stage of ``make check``, whose tests (``scripts/test_checks.sh``) map this design onto a test library with and without ``dont_use``. The ``dont_use`` attribute itself is not built yet and comes with the domino cells.
   * - 12
     - The CLK rise tables of domino_or8 cover only states with one input high. With every input high no table applies, and there is no default table.
     - high
     - Add a table whose ``when`` has every input high, and a default table without ``when`` that holds the slowest state.
     - Not built yet: domino cells.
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
