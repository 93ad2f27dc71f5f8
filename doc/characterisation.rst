Characterisation
================

jostle measures every table value in ngspice on the kit's own cell netlist, rewritten so that each pMOS can be aged on its own. This page describes how a cell is characterised, what the written libraries hold, and how well they agree with direct runs.

Ageing a netlist
----------------

The gate of each pMOS is moved to a new node, and a DC source from that node to the original gate net raises the gate by the shift. The device then sees |Vgs| lower by dVth, which is the same as a threshold higher by dVth. The source value is a subcircuit parameter, one per pMOS (``dvth_x0`` for device ``X0``), with the corner's shift as its default. nMOS devices are not touched. ``jostle netlist --corner tt_dv50`` writes such a netlist for every cell, and signoff simulates exactly that file.

The Id-Vg test (``tests/idvg.rs``) proves the rewrite on one ``sky130_fd_pr__pfet_01v8_hvt`` with W = 1 um and L = 0.15 um at |Vds| = 1.8 V. With the constant-current threshold at 100 nA * W/L, the pFET moves from 769.47 mV to 819.47 mV under a 50 mV shift, and the nFET beside it does not move.

Decks
-----

Two deck templates are used, ``templates/arc.sp`` for delay and slew and ``templates/pincap.sp`` for input capacitance. Each deck loads the kit's ``tt`` section of ``libs.tech/combined/sky130.lib.spice`` line by line instead of through ``.lib``, includes the aged subcircuit, and steps through its points in one ``.control`` block with ``alterparam`` and ``reset``. A deck holds at most 24 points, and the decks of a cell run in parallel, one ngspice process of one thread per worker. A deck whose text was run before is read back from ``out/run/cache``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - input edge
     - straight ramp from rail to rail, lasting the slew divided by 0.6 (the header's 20% to 80% thresholds, slew derate 1.0)
   * - delay
     - input at 50% to output at 50%, thresholds read from the kit header of the corner
   * - output slew
     - output between 20% and 80%
   * - side inputs
     - every side state that makes the arc sensitive; a table without ``when`` holds the slowest delay at each point, and the slew of that state
   * - settling
     - the output must be within 1% of VDD of its rail before each next edge and at the end, or the point is an error
   * - pin capacitance
     - charge delivered by the input source over each swing, divided by VDD, at 50 ps slew and 0.5 fF load

The largest transient step is a tenth of the input slew plus 20 kohm times the load, between 1 ps and 10 ps, because ``meas`` interpolates between time points. ``tests/char_checks.rs`` shows at one fast and one slow point that halving it moves delay and slew by less than 0.1 ps, and compares the capacitance with a second simulation: the small-signal capacitance averaged over 19 bias points gives 2.075 fF for nand3_1 pin A where the charge gives 2.049 fF (rise) and 2.057 fF (fall).

Table index
-----------

Every arc starts from the kit's 7 x 7 index: slew 0.01 ns to 1.5 ns, and seven loads from 0.5 fF to the kit's ``max_capacitance`` of the cell, spaced geometrically. Each interval is then checked by a run at its centre, at every shift:

* the table, interpolated bilinearly, must hold half the bound (2.5% or 1 ps) for delay and slew;
* the aged minus fresh delay must hold within 0.5 ps.

Where a centre misses, a point is inserted in the slew interval, the load interval or both, whichever the curvature of the grid around it points to, and the new grid is run again. All shifts of one arc share one index. After four rounds, any remaining miss is recorded in the cell's result, and a cell with a miss beyond the bound itself (5% or 2 ps, or 1 ps on aged minus fresh) is left out of the library with its error printed.

Results at tt
-------------

The libraries in ``lib/`` were written by ``make libs`` from one run of ``jostle char`` per cell at the shifts 0, 20, 50 and 80 mV. The final index of each arc and the midpoints that still missed the insertion limit after four rounds are below. None of those misses breaks the bound itself. The largest is 1.79 ps, on a clkinv_8 output slew.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Index (slew x load)
     - Midpoints over the insertion limit
     - Largest of them
   * - sky130_fd_sc_hd__inv_1
     - A to Y
     - 34 x 36
     - 0
     -
   * - sky130_fd_sc_hd__nand2_1
     - A to Y
     - 30 x 36
     - 0
     -
   * - sky130_fd_sc_hd__nand2_1
     - B to Y
     - 26 x 29
     - 5
     - 0.75 ps
   * - sky130_fd_sc_hd__buf_1
     - A to X
     - 18 x 19
     - 12
     - 1.42 ps
   * - sky130_fd_sc_hd__nand3_1
     - A, B and C to Y
     - 28 x 32, 30 x 33, 28 x 31
     - 0
     -
   * - sky130_fd_sc_hd__clkinv_8
     - A to Y
     - 48 x 50
     - 42
     - 1.79 ps

signoff simulates the libraries again at all four corners. In the whole run of ``signoff run signoff/jostle.toml`` by ``make check`` on a clean clone of commit 6812140, which added the libraries, all 312 delay, slew and capacitance items of the arcs check passed, and the median error of the fresh tables against the kit's tables (plain netlists) was 9.20%, against a limit of 25%. ``doc/results/kit_error_tt.svg`` is the histogram of those errors, drawn by ``jostle histogram`` from that run's ``models/reference.tt.csv``.

``jostle unseen`` compares the libraries with direct aged runs at eight fixed-seed points per arc, each at least 2% from every grid line and characterised shift, with bilinear interpolation in slew and load and quadratic interpolation in the shift. Its report is ``doc/results/unseen_tt.md``, with the histograms ``unseen_tt_delay.svg`` and ``unseen_tt_slew.svg`` beside it. Every point holds 5% or 2 ps on delay and slew, and the worst aged minus fresh delay error is 0.20 ps against a bound of 1 ps.

Benchmark
---------

``cargo run --release --example bench_char 2`` characterises nand3_1 at tt from nothing, at the four shifts and with two workers, and times one model load on its own. The figures below are from one run of it at commit 6327d75, on an 8-core machine with two workers and other work running beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - model load (best of three decks with no analysis)
     - 0.28 s
   * - decks and transients
     - 1090 decks, 25924 transients (grid and midpoint points over five rounds)
   * - wall time of ``char``
     - 908 s
   * - sum of transient times divided by the workers
     - 738 s (0.057 s a transient)
   * - sum of model loads divided by the workers
     - 155 s

The wall time is the transient time plus the model loads to within 2%, so the workers are kept busy and the remaining cost is in the transients. The sample stage of ``make check`` does the same work, so on a 2-core machine it takes about 15 minutes.
