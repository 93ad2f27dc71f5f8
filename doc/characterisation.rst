Characterisation
================

jostle measures every table value in ngspice on the kit's own cell netlist, rewritten so that each pMOS can be aged on its own. This page describes how a cell is characterised, what the written libraries hold, and how well they agree with direct runs.

Ageing a netlist
----------------

The gate of each pMOS is moved to a new node, and a DC source from that node to the original gate net raises the gate by the shift. The device then sees |Vgs| lower by dVth, which is the same as a threshold higher by dVth. The source value is a subcircuit parameter, one per pMOS (``dvth_x0`` for device ``X0``), with the corner's shift as its default. nMOS devices are not touched. ``jostle netlist --corner tt_dv50`` writes such a netlist for every cell, and signoff simulates exactly that file.

The Id-Vg test (``tests/idvg.rs``) proves the rewrite on one ``sky130_fd_pr__pfet_01v8_hvt`` with W = 1 um and L = 0.15 um at |Vds| = 1.8 V. With the constant-current threshold at 100 nA * W/L, the pFET moves from 769.47 mV to 819.47 mV under a 50 mV shift, and the nFET beside it does not move.

Decks
-----

Two deck templates serve every cell, ``templates/arc.sp`` for delay and slew and ``templates/pincap.sp`` for pin capacitance, and the domino and three-state cells have testbenches of their own (see below). Each deck loads the kit's ``tt`` section of ``libs.tech/combined/sky130.lib.spice`` line by line instead of through ``.lib``, includes the aged subcircuit, and steps through its points in one ``.control`` block. A delay and slew deck sets each point with ``alter`` on the devices themselves: the corners of the input ramp (``@vin[pwl]``), the load capacitor and the gate source of every pMOS inside the instance (``@v.xdut.vx0_shift[dc]``). This needs no ``reset``, which cost 0.032 s of the 0.098 s of a nand3_1 point, and gives the same figures (``points_set_by_alter_agree_with_decks_of_their_own`` in ``tests/char_checks.rs`` compares three points of one deck, each overriding the one before, with decks that fix every value in the netlist, within 0.01 ps). The pin capacitance, domino and three-state benches set more sources per point and keep ``alterparam`` and ``reset``. A deck holds at most 48 points, and the decks of a cell run in parallel, one ngspice process of one thread per worker. A deck whose text was run before by the same ngspice is read back from the run cache, ``run/cache`` beside the ``--char`` folder (``out/run/cache`` by default).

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
     - every side state that makes the arc sensitive. The states that give one sense share a table without ``when``, which holds their largest delay and their largest slew at each point, each taken on its own. A non-unate arc (mux2i_1 S, xnor2_1) has one group for each state, with its ``when``, its ``sdf_cond`` and the sense that the state gives, and a ``positive_unate`` and a ``negative_unate`` table without ``when``. No table holds states of both senses, as in the kit's library, so the bend where the two senses of xnor2_1 B to Y cross (row C1 of the design review) is never tabulated
   * - settling
     - the output must be within 1% of VDD of its rail before each next edge and at the end, or the point is an error
   * - pin capacitance
     - charge delivered by the input source over each swing, divided by VDD, at 50 ps slew and 0.5 fF load

Each arc and side state has a drive, measured once per cell and corner from four runs: the fastest input slew at the smallest load and the slowest input slew at the largest load, fresh and at the largest shift. The drive gives two straight lines in load: the fastest output slew, and the slowest delay plus three output slews, which is the time the output needs to come within 1% of its rail. The largest transient step at a point is a tenth of the fastest output edge there, between 0.05 ps and 10 ps, because ``meas`` interpolates linearly between time points. The input ramp is written with its quarter points as breakpoints, and ngspice takes its first step after each breakpoint at a tenth of the segment, so the step is also fine while the input moves. Each edge gets the ramp plus 1.5 times the settling time plus 20 ps. A point whose output has not settled is run again with its window doubled, at most twice, and is then an error for the cell.

``tests/char_checks.rs`` halves the step at clkinv_8's fastest corner (0.01 ns and 2 to 20 fF, and 0.0133 ns at 6 fF), at 0.01 ns and 345 fF, at one slow point (1.5 ns, 1.13 pF) and at nand3_1's fastest and slowest corner. No delay or slew moves by 0.1 ps or more. In the run of ``cargo test --release --test char_checks`` at commit 61f3444 the largest move was 0.048 ps, a clkinv_8 fall slew at 0.01 ns and 20 fF. The same file compares the pin capacitance with a second simulation: in that run the small-signal capacitance averaged over 19 bias points gives 2.075 fF for nand3_1 pin A where the charge gives 2.056 fF (rise) and 2.055 fF (fall).

ngspice 45 can abort a transient on its last step before tstop with a step of about 1e-23 s, after every measured time, and batch mode then exits with 1. The decks therefore end with ``quit 0`` and the message is not taken as a failure. Every measurement names a time before its tstop, so an abort anywhere earlier leaves a measurement unset, and a missing measurement of a settled point is an error.

Runs and the cache
------------------

An output enters the cache only after its measurements have been read and every point in it has passed its checks. Each entry is written to a temporary file and then renamed, so runs that share a run folder can also share its cache. A deck with a point that has not settled is used for its other points but is not cached, so a later run simulates it again before its rerun with the longer window. Every batch of decks in a process works in worker folders of its own, ``run/PID-N/workerK`` for process PID, batch N and worker K, which are removed when the batch ends, also on an error or a signal.

The cache key is the SHA-256 of the deck text, the path and size of the model file, and the identity of the ngspice that runs the deck. That ngspice is the first executable file named ``ngspice`` on PATH, found once per command, and its identity is the first line of its ``--version`` output that names ngspice, with the size and modification time of the file. An ngspice that is rebuilt, replaced or put ahead on PATH therefore finds none of the entries of another. A wrapper script is identified by its own file, so a wrapper that picks its ngspice from the environment must be edited when that choice changes.

A deck fails on an error line from ngspice, a non-zero exit or a measurement that cannot be read. The first failure stops the run. No further deck starts, the decks still running are ended, and the failing deck is kept with its ``.spiceinit`` and ngspice log in ``run/failures/KEY``, where KEY is its cache key. The error names that folder and the cell, arc and points of the deck, and you can run ``ngspice -b deck.sp`` there to repeat it.

A deck that has run for 10 minutes is reported on standard error with its deck file and label, and again every 10 minutes. It is not ended, because no limit of the project is set in seconds.

Each ngspice is started in a process group of its own, and the whole group is killed when the run ends, so a wrapper script and every process it started go with it. On SIGINT, SIGTERM or SIGHUP, jostle kills the group of every running ngspice, removes its worker folders and the scratch folder of ``jostle size``, waits for any output file being written, and exits with 130 and a message. ``jostle size`` runs its decks in ``jostle-size-PID`` in the system's temporary folder (``TMPDIR``), which is removed on every exit except a failed deck. Then only ``failures/KEY`` is kept there, and the error names it.

While ``char`` and ``lib`` run, a progress line on standard error shows the cells done of those that the command characterises, the decks done of the present batch, its points, and an estimate of the time that the batch has left.

Table index
-----------

Every arc starts from the kit's 7 x 7 index: slew 0.01 ns to 1.5 ns, and seven loads from 0.5 fF to the kit's ``max_capacitance`` of the cell, spaced geometrically. The grid points and the centre of every cell are run at every shift. Then each round does three things.

1. The index is pruned. Each axis in turn keeps the fewest lines for the other axis as it stands, such that every simulated point inside an interval that a drop merges is still predicted within the insertion limits at every shift. Both orders of the axes are tried and the smaller table is kept.
2. Every simulated point that is not a grid point of the index is compared with the index's bilinear interpolation at every shift. Delay and slew must hold half the bound (2.5% or 1 ps), and aged minus fresh delay must hold within 0.5 ps.
3. Where a point misses, its interval is split at the midpoint, and the grid points of the new lines and the centre of every cell that holds no simulated point strictly inside it are run at every shift.

A point on a line of one axis only splits the interval of the other axis that holds it, since interpolation along its own line is already exact there. A point inside a cell is judged by the curvature of the table that missed (its own values, or aged minus fresh) along each axis, a parabola through three grid lines against the straight line, weighted by where the point lies in the cell. The larger part is split. The other axis is split as well only when halving the larger alone would leave the point over its limit and the other part alone is over half the limit. An axis of two lines cannot show its curvature, so both are split then.

All shifts of one arc share one index. Once a round finds no miss, the pruned index is written. After the round numbered four (five checks), any remaining miss is recorded in the cell's result. A cell with a miss beyond the bound itself (5% or 2 ps, or 1 ps on aged minus fresh) at any shift is left out of every library of the corner, because the shifts of a corner are one model. The whole cell is left out, since a cell without one of its arcs would time that path as free, and ``jostle lib`` prints the arc and its worst miss.

Every written cell therefore holds at least one simulated point strictly inside it at every shift, and every simulated point off the written grid (centre runs, and the grid points of dropped lines) lies within the insertion limits or is recorded as a miss. Pruning in every round, not only at the end, keeps lines that the runs show to be unneeded from being crossed by later lines, and a miss that one axis explains splits only that axis. Before this method a round checked only the centres of the present cells, split both axes unless one curvature was four times the other, and pruned once at the end. nand3_1 then spent 25176 transients and now spends 18556 (see Benchmark).

Domino cells
------------

A domino cell is read from its netlist file in ``cells/``, whose ``* jostle`` lines give the pins, the function, the area, max_capacitance and the precharge condition (``* jostle precharge "!CLK"``). The dynamic node is found by connection: it is the one inner node that the pMOS gated by CLK connects to. ``templates/domino_clock.sp`` and ``templates/domino_input.sp`` are the domino testbenches. Both start every point with CLK low, so the cell starts precharged, and set ``.nodeset`` on the dynamic node at VDD.

.. list-table::
   :header-rows: 1

   * - Arc
     - Testbench
     - Tables
   * - CLK to OUT
     - the inputs sit at one sensitising state, CLK rises (evaluation) and falls (precharge)
     - cell_rise and rise_transition from the rise, cell_fall and fall_transition from the fall
   * - INk to OUT
     - CLK rises with every input low and is held for its ramp plus 0.2 ns, INk rises, and CLK falls
     - cell_rise and rise_transition from the INk rise; the precharge edge that follows only sets the step and window

At every point the output must sit within 1% of VDD of ground before evaluation, of VDD after it and of ground after precharge, or the point runs again with a longer window. The dynamic node must be within 10% of VDD of its rail at the same three times. A dynamic node between is an error for the cell, and no table is written. ``tests/cases/domino_keeper_on.spice``, whose keeper is always on, leaves the node at 0.397 V after evaluation and stops ``jostle char`` this way.

The Liberty groups follow the states in which each arc exists:

.. list-table::
   :header-rows: 1

   * - Group
     - ``when``
   * - INk to OUT, rise only
     - CLK high and every other input low
   * - CLK to OUT, one per input
     - that input alone high
   * - CLK to OUT
     - every input high
   * - CLK to OUT
     - the fastest state of each edge in the scan, where it is not one of the above
   * - CLK to OUT, default
     - none; the largest delay and the largest slew of all characterised CLK states at each point, edge by edge

Every group with ``when`` has ``sdf_cond`` equal to it. Before the grid is run, every sensitising state of CLK (15 for domino_or4) is simulated at the middle of the index (0.1225 ns, 12.98 fF for domino_or4) at every shift, and the slowest and fastest state of each edge is kept in the result. The slowest states are characterised with the others, so the default group holds them. The cells carry ``dont_use : true``, a ``pg_pin`` group for each power pin, and ``cell_footprint`` equal to the cell name. The output's ``max_transition`` is the header's ``default_max_transition``, and its ``max_capacitance`` is the value that ``jostle size`` measured, which also ends the load index. A domino cell has no layout, so its area is an estimate: the sum over its devices of (W + 1) x (L + 1) um^2. The library comment repeats this rule.

In the scan of ``jostle char domino_or4 --jobs 6`` at commit 868a30f, the evaluation is slowest with one input high (145.17 ps fresh, 151.63 ps at 80 mV) and fastest with three inputs high (137.46 ps and 144.08 ps). Every input high gives 138.43 ps and 145.19 ps, so it is not the fastest evaluation, and the three-high state gets a group of its own. The precharge is slowest with every input high (214.01 ps and 228.14 ps) and fastest with one input high (195.93 ps and 207.85 ps). The four states with one input high, and the four with three, give the same delays to 0.01 ps.

The scan of ``jostle char domino_or8 --jobs 6`` at commit f3e20a7 ran all 255 sensitising states at the same point. Every state with the same number of high inputs gave the same delays, and the extremes were these:

.. list-table::
   :header-rows: 1

   * - Shift
     - Slowest evaluation
     - Fastest evaluation
     - Slowest precharge
     - Fastest precharge
   * - 0 mV
     - one input high, 160.05 ps
     - three inputs high, 148.30 ps
     - every input high, 258.79 ps
     - one input high, 216.27 ps
   * - 20 mV
     - one input high, 161.66 ps
     - three inputs high, 149.94 ps
     - every input high, 263.29 ps
     - one input high, 219.60 ps
   * - 50 mV
     - one input high, 164.23 ps
     - three inputs high, 152.54 ps
     - every input high, 270.49 ps
     - one input high, 224.88 ps
   * - 80 mV
     - one input high, 167.01 ps
     - three inputs high, 155.36 ps
     - every input high, 278.26 ps
     - one input high, 230.54 ps

With every input high, domino_or8 evaluates in 154.26 ps fresh, 5.96 ps slower than with three inputs high, so its three-high group matters more than domino_or4's. The states named in the table are the first of their class in the scan (IN0 alone, IN0 to IN2, and so on).

The scan picks the extremes at one point only, and at other points they differ. ``cargo run --release --example domino_states domino_or8 6`` runs one state for each number of high inputs at every point of the kit's 7 x 7 grid and at 0.42 ns and 30 fF, fresh and at 80 mV, with each state's own drive. In its run on the domino_or8 netlist that the libraries of commit 9c2db48 were characterised from, the slowest evaluation was one input high at 62 of the 100 points and every input high at the other 38 (at 0.42 ns and 30 fF, for example), and the slowest precharge was every input high at all of them. Both states are characterised, so the default group, which holds the largest delay of the characterised states at each point, is the slowest state at every point of that run. The unseen check compares the default group with every number of high inputs at its own points as well. The fastest precharge was one input high at every point. The fastest evaluation was two, three, four or five inputs high, and the three-high group kept as the fastest was slower than the fastest state by up to 3.70 ps (at 1.5 ns and 38.4 fF, 80 mV), or 0.19 of the bound of 5% or 2 ps. At 0.42 ns and 30 fF two inputs high was the fastest, 0.64 ps fresh and 0.88 ps at 80 mV ahead of three. The fastest groups are therefore within the bound of the fastest state, not equal to it.

Three-state cells
-----------------

sky130_fd_sc_hd__ebufn_2 drives Z from A while TE_B is low, and Z is off while TE_B is high. The kit's ``three_state`` condition (``TE_B``) names the enable pin and its off level, and the function (``A``) gives the levels of the other inputs that drive Z high and low. Three templates serve the cell beside ``templates/arc.sp``, which times A to Z with TE_B low.

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench
     - Tables
   * - Z capacitance with the driver off, by delay (``templates/idle_load.sp``)
     - An enabled copy of the cell drives a net that holds an idle copy's Z and an external capacitor, beside enabled copies on plain capacitors (see below)
     - ``capacitance`` of Z
   * - Z capacitance with the driver off, by charge (``templates/pincap.sp``)
     - Z is driven itself with TE_B high, once with A low and once with A high. Rise and fall each take the larger of the two states
     - none, printed beside the written figure and kept in the result
   * - enable (``templates/three_state_enable.sp``)
     - Z is held at the rail it leaves through a switch of 1 ohm, which opens 20 ps before TE_B starts to fall. Each point runs twice, A high (Z rises from ground) and A low (Z falls from VDD). Delay and slew are measured as for any arc
     - cell_rise (Z to 1) and cell_fall (Z to 0), with their slews
   * - disable (``templates/three_state_disable.sp``)
     - Z is held by a source at 90% of VDD with A high, and at 10% with A low. The current into that source is read as TE_B starts to rise. The disable time runs from TE_B at 50% until that current has fallen to 10% of its enabled value
     - cell_rise (0 to Z, A low) and cell_fall (1 to Z, A high), with slews of zero

The written capacitance of Z is the plain capacitor that slows an enabled ebufn_2 as much as an idle one does. In ``templates/idle_load.sp`` an enabled copy (A ramped with a 50 ps slew, TE_B low) drives a net that holds the Z of an idle copy (TE_B high, A held low or high) and an external capacitor of 7 fF or 50 fF, near either end of the load index. Seventeen enabled copies beside it, driven by the same A, carry the same external capacitor plus 0 to 8 fF in steps of 0.5 fF. Every copy runs at the same shift, and each edge starts from the operating point. The capacitance where the swept 50% delays reach the idle net's delay is interpolated linearly, and that is one case. The figure is the mean of the eight cases, over both edges, both levels of A and both external capacitors. A delay outside the sweep, a missing or unreadable measure, or a net that is not within 1% of VDD of its rail 2 ns after the ramp is an error for the cell.

An idle Z with A high holds an inner node that charges late, so it loads a rising net by about 1.1 fF. With A low the same holds for a falling net. The charge figure counts that node at every edge and comes out near 3 fF, which made the tables of Z and the delays of a net with an idle ebufn_2 too slow by up to 11%. The slew sees other figures again, so the delay sets the one figure. The charge figures are still measured, printed beside it and checked against the small-signal average below. The run ``jostle lib --corner tt --dvth 0 --cells sky130_fd_sc_hd__ebufn_2 --jobs 3`` at commit 62f1392 printed these figures (fF), each case at 7 fF and 50 fF. It took 287 s on three workers:

.. list-table::
   :header-rows: 1

   * - Shift
     - Written capacitance
     - Rise, A high
     - Rise, A low
     - Fall, A high
     - Fall, A low
     - Charge, rise and fall
   * - 0 mV
     - 2.4086
     - 1.092, 1.127
     - 3.264, 3.490
     - 3.818, 4.264
     - 1.057, 1.158
     - 3.1751, 2.8945
   * - 20 mV
     - 2.3954
     - 1.084, 1.113
     - 3.270, 3.491
     - 3.777, 4.214
     - 1.057, 1.158
     - 3.1402, 2.8591
   * - 50 mV
     - 2.3750
     - 1.072, 1.096
     - 3.278, 3.494
     - 3.714, 4.134
     - 1.056, 1.157
     - 3.0879, 2.8059
   * - 80 mV
     - 2.3541
     - 1.062, 1.081
     - 3.286, 3.496
     - 3.646, 4.050
     - 1.056, 1.155
     - 3.0355, 2.7527

OpenSTA adds the capacitance of every pin on a net to the load, the driving Z pin's own included, and looks that sum up in the table. The tables of Z are therefore indexed by the whole net: a table load L is simulated with L less Z's capacitance at that shift on the output. The index starts from the kit's loads plus Z's fresh capacitance, 2.909 fF to 127.846 fF. The disable bench holds Z by a source, so its tables do not depend on load, and pruning leaves them two load lines.

The driver makes no edge when it turns off, so the disable group's slew tables hold zero, as the kit's do. OpenSTA warns on a disable group without slew tables, and it takes the 1 to Z slew as a fall at Z when it keeps the worst slew of a net. Any figure above zero there would slow every path that leaves the net (row T2 of the design review). The enable and disable benches each check their own start. An enable output that does not sit within 1% of VDD of the rail it leaves when TE_B moves is an error, and so is a disable current of the wrong sign, which would mean a swapped bench. A current still above 2% of its enabled value at the end of the window runs again with the window doubled. The disable window is the ramp plus 0.4 ns and its largest step 0.5 ps, since no load sets it.

``tests/three_state.rs`` checks each figure once against a second source, in the run of ``cargo test --release --test three_state`` at commit cef81c7 (the last two rows at commit 62f1392):

.. list-table::
   :header-rows: 1

   * - Figure
     - jostle
     - Second source
   * - disable time, stand-in cell of 10 fF and 5 kohm (1 to Z) or 10 kohm (0 to Z)
     - 114.944 ps and 230.073 ps
     - hand calculation RC ln 10: 115.129 ps and 230.259 ps
   * - Z capacitance with TE_B high and A low
     - rise 2.5097 fF, fall 2.5089 fF
     - small-signal average over 19 bias points, 2.6189 fF
   * - Z capacitance with TE_B high and A high
     - rise 3.1751 fF, fall 2.8945 fF
     - small-signal average, 3.0984 fF
   * - delay of an enabled ebufn_2 on 7 fF plus the written 2.4086 fF, less its delay with an idle ebufn_2 on 7 fF, mean of the four cases of edge and A
     - 0.957 ps
     - plain deck of the kit netlist, which must agree within 1 ps
   * - the same on 50 fF
     - -0.012 ps
     - plain deck of the kit netlist, which must agree within 1 ps

The same file halves the step of both benches at 0.01 ns and 3.535 fF with 80 mV, and at 1.5 ns and 128.47 fF fresh. No delay or slew moves by 0.1 ps, and the largest move was 0.045 ps, an enable fall at 1.5 ns.

The stand-in replaces the cell by a 10 fF store that a switch ties to A's level until TE_B passes half the supply, and that then discharges through the resistor into the held output. A threshold of 20% instead of 10% would give RC ln 5, and swapped edges would swap the two times. Below a threshold of Z the pMOS stack of ebufn_2 strands its inner node, so the charge and the small-signal average part by a few percent, as they do on inputs.

Before the grid was filled, one point of each table was compared with signoff's own run. signoff simulates the index value itself as the load on Z and starts an enabled output at the other rail. With the same load on Z (Z's capacitance set to zero in the bench), the enable bench gives 122.14 ps and 92.21 ps slew for Z to 0 at 10 ps and 22.64 fF, where signoff gave 120.4 ps and 92.23 ps. For Z to 1 at 122.5 ps and 128.2 fF it gives 1083.19 ps and 1395.89 ps against signoff's 1082 ps and 1398 ps. A hand deck of A to Z fall at 10 ps and 3.254 fF gave 97.45 ps, and signoff 97.44 ps. signoff does not simulate three_state_disable groups, so the stand-in above checks the disable bench instead.

signoff's own load differs from the load the tables are indexed by, so its arcs check finds the tables of Z faster than its runs at light loads by the delay that Z's own 3 fF adds. At 3.254 fF, A to Z fall takes 82.5 ps with 0.5 fF on Z and 97.4 ps with 3.254 fF. OpenSTA with the kit's library looks up 3.25 fF for a 0.5 fF port load on Z (``report_dcalc``), so a table indexed by the external load alone would time that net 15 ps slow. The project keeps the tables as OpenSTA reads them. The items of signoff that fail only for this reason stand on ``signoff/pending`` with a reason that begins with ``tool:``, and the unseen check, which runs the project's own benches at 24 points per arc and edge, stands in for them.

Fitted polynomial
-----------------

The aging gate delay slides model the aged propagation delay by their Eq. 3 and the output slew by their Eq. 4, polynomials in the load C, the input slew t and the shift dV:

.. list-table::
   :header-rows: 1

   * - Equation
     - Tables
     - Terms
   * - Eq. 3
     - cell_rise, cell_fall
     - 1, C, C², C³, t, t², dV, C·t, dV·C, dV·t
   * - Eq. 4
     - rise_transition, fall_transition
     - 1, C, t, dV, dV·t, C·dV

At the end of ``jostle char`` every table of every group that the libraries write is fitted from the same runs that made the tables: the grid points, the centre runs and the values on pruned lines, at all four shifts. A group without ``when`` takes the slowest of its states at each point, as its table does. Over the kit's range one set of coefficients cannot hold the bound (row 1 of the design review), so the fit is piecewise. A piece is a rectangle of the table's own index lines, at least two intervals wide on each axis, because a piece of one interval has only three load values and cannot tell C³ from C. Within a piece each variable is scaled to [-1, 1] over the piece's range (the shift over 0 to 80 mV), each row is weighted by 1/max(\|value\|, 40 ps), and the weighted matrix is solved by nalgebra's SVD. A rank below the number of terms is an error for the table. The coefficients are rounded to six significant digits before the piece is checked, so the checks see the written file.

A piece holds when it is within 5% or 2 ps of every simulated point inside it and, against the tables' bilinear value, of the points at 0, 1/4, 1/2, 3/4 and 1 of both interval axes of every cell inside it, at every shift. The quarter points cost no run and cover the pieces that no unseen point reaches. Fitting starts from one piece over the whole index. A piece that misses is cut on the index line that leaves the most intervals in parts that hold, or else the smallest worst part, and each part is fitted again. A piece too narrow to cut that still misses leaves the table out of the fit, with the miss as its reason. The fit is linear in dV, so it does not hold aged minus fresh delay within 1 ps (row 26). The tables hold that bound, and calc uses them, and the report gives the fit's aged minus fresh error beside that of a study refit with dV², dV²·C and dV²·t added. The study's coefficients are not written.

``jostle lib`` writes the fits of the cells in the library to ``jostle_CORNER_fit.json`` beside it. The file is JSON, one line per piece, and names the command that wrote it. ``units`` and ``scaling`` say how to evaluate a piece, ``terms`` lists the terms of each table in order, and each entry of ``fits`` gives the group (named as in the unseen report), the table, the worst figures at the simulated and quarter points, and the pieces, each with its slew and load range and coefficients. A point outside every piece, or a shift outside 0 to 80 mV, is an error. ``left_out`` lists each table that has no fit with its reason, and ``signoff/pending`` lists each as ``fit:CORNER:GROUP/TABLE``.

``jostle unseen`` reads the fit file with the libraries and checks, before any run, that it fits or leaves out every table of the libraries and nothing else and that the pending list names exactly the tables it leaves out. At every unseen point it evaluates the fit beside the tables, and a fit miss of 5% or 2 ps fails the check as a table miss does. ``--fit-report`` writes the fit report. The sample stage fits nand3_1 again from its fresh runs, and ``jostle same-fit`` requires every piece and coefficient to equal the committed file's.

``jostle single-fit`` reproduces the slides' own single fit: nand2_1 A to Y runs on a grid of 0, 0.5, 1, 1.5 and 2 fF by 10, 35, 60, 85 and 110 ps at the four shifts, one set of Eq. 3 and 4 is fitted to each table over that range, and both it and the piecewise fit are compared with direct runs at 24 unseen points inside the range.

The fit file in ``lib/`` was written by ``make libs`` at commit b3e1b70, from results that ``jostle char`` made again for all eleven cells with that code. Their tables are those of the committed libraries, which ``make libs`` wrote again byte for byte, and the code of later commits writes the same fit file. ``doc/results/fit_tt.md`` gives every table, written by ``jostle unseen --corner tt --libs lib -o doc/results/unseen_tt.md --fit-report doc/results/fit_tt.md``, and the figures below come from it and from the file.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Tables fitted
     - 196 in 1173 pieces (1 to 39 per table, median 3)
   * - Tables left out
     - 12: the four tables of the ebufn_2 disable group, whose index has two load lines, and eight slew tables (rise_transition of nand2_1 B to Y, nand3_1 A and B to Y, clkinv_8, buf_1 and ebufn_2 A to Z, fall_transition of buf_1 and ebufn_2 A to Z)
   * - Worst at the simulated points
     - 0.998 of the bound on delay (mux2i_1 A1 to Y cell_fall, -19.63 ps at 393.45 ps), 1.000 on slew (mux2i_1 A0 to Y fall_transition, -7.12 ps at 142.47 ps)
   * - Worst at the quarter points
     - 0.998 of the bound (nand3_1 A to Y cell_fall, +2.00 ps where the table gives -4.19 ps)
   * - Worst at the unseen points
     - 0.932 of the bound (nand3_1 A to Y cell_fall, 7.59 ps or 4.66%), and no miss
   * - Pieces without an unseen point
     - 370 of 1173
   * - Aged minus fresh delay, Eq. 3, at the simulated points
     - 21.71 ps at worst (mux2i_1 A1 to Y cell_rise), median 4.21 ps over 102 delay tables, none within 1 ps
   * - The same with dV², dV²·C and dV²·t added
     - 21.71 ps at worst, median 3.70 ps, 2 tables within 1 ps, 35 tables better by more than 0.1 ps
   * - Aged minus fresh delay, Eq. 3, at the unseen points
     - 8.64 ps at worst (domino_or8 CLK to OUT cell_fall, every input high)
   * - File size
     - 305,256 bytes, against 874,732 to 875,629 bytes for one library
   * - Time to fit
     - 0.3 to 2.9 s per cell on 8 cores, and 12.3 s for clkinv_8, whose slew tables need the longest search

Each slew table left out misses by 1.001 to 1.097 times the bound in every piece of two or three intervals around one cell, except buf_1 A to X rise, where every cell lies in a small piece that holds but no set of them covers its 8 x 6 index. Eq. 4 has no C·t term and is linear in both C and t, while the output slew bends at light loads and fast inputs. The aged minus fresh error of the fit is not a curvature in dV that the study's terms could follow, but the dV slope varying across a piece more than the slides' linear dV·C and dV·t terms allow, which is why the study gains little.

The slides' single fit, written by ``jostle single-fit --corner tt --libs lib --count 24 --seed 1 -o doc/results/single_fit_tt.md``, holds both delays at its 100 grid points and 24 unseen points within 1.71 ps (4.75%). Its slews miss at 12 of its grid points: rise_transition at 10 ps and 1.5 to 2 fF (up to 3.59 ps, 1.79 times the bound at 80 mV) and fall_transition at 35 ps and 2 fF (2.13 ps, 1.06 times). At the unseen points it holds, because none fell in those corners. Where the two ranges meet (17 points at 0.5 fF and up) both fits hold every figure, the single fit within 1.88 ps and the piecewise fit within 1.32 ps. Note that the 2 ps floor is 5 to 10% of every figure in this range, so one set holds here where it could not over the kit's range.

Stress tables
-------------

calc gives each pMOS of an instance its stress probability, the share of time that its gate is low. For a static cell that follows from the level of every pMOS gate in every input vector, so ``jostle char`` stores those levels with the result as the cell's stress table, fresh. ``templates/stress.sp`` places the cell with every input on a DC source whose level is a parameter, and one ``.control`` block sets each vector with ``alterparam`` and ``reset``, runs ``op`` and prints the voltage of every pMOS gate net, ports and internal nodes alike. The deck goes through the run cache as the other decks do, so a second ``char`` of the cell reads it back. The output of ebufn_2 floats while it is off, and ``op`` converges there without a path to ground.

Vector k sets input i, in the cell's input order, to bit n-1-i of k, so the first input is the most significant bit and vector 0 holds every input low. A gate at or below 10% of VDD is low and one at or above 90% is high. A gate between the two is an error for the cell, and the message names the gate net, the vector and the voltage.

A domino cell runs no operating point. Instead its table gives each pMOS a role, found from its connections and never from its name: precharge where the gate is on the clock, keeper where it is on the output, and inverter where it is on the dynamic node. Any other pMOS in a domino cell is an error.

``jostle lib`` writes the stress tables of the cells in the library to ``jostle_CORNER_stress.json`` beside it, and ``generated`` names the command. The file is the same at every ``--dvth``. A saved result without a stress table, written before the tables existed, stops ``lib`` with the command that characterises the cell again.

.. list-table::
   :header-rows: 1

   * - Field
     - Contents
   * - ``corner``, ``vdd``
     - corner of the tables and its supply (V)
   * - ``cells[].inputs``
     - the inputs of the cell in vector order
   * - ``cells[].pmos``
     - every pMOS in netlist order, as ``device`` (its instance name in the cell subcircuit) and ``gate`` (its gate net, a port or an internal node)
   * - ``cells[].stress.static.low``
     - one row per vector and one entry per pMOS, true where that gate is low
   * - ``cells[].stress.domino``
     - ``clock``, ``output``, ``node`` (the dynamic node) and ``roles``, one of ``precharge``, ``keeper`` and ``inverter`` per pMOS

``tests/stress_tables.rs`` compares every entry of the committed file with the switch-level logic of the cell's netlist in every vector, checks the domino roles against the connections, and runs ebufn_2 again without the cache. The sample stage makes the table of nand3_1 again from a fresh characterisation, and ``jostle same-stress`` requires it to equal the committed one exactly.

Results at tt
-------------

The libraries in ``lib/`` were written by ``make libs`` at commit 9c2db48 from one result per cell at the shifts 0, 20, 50 and 80 mV, each characterised with the code of commit 66865a6. xnor2_1, mux2i_1, domino_or8, o21ai_2, domino_or4 and clkinv_8 ran as ``jostle char CELL --dvth 0,0.02,0.05,0.08 --jobs 6`` held to six cores, and buf_1, inv_1, nand2_1 and ebufn_2 as the same command with ``--jobs 2`` on the other two. The nand3_1 result is the one that the sample stage's command (``jostle lib --corner tt --dvth 0 -o build/sample/jostle_tt_dv0mV.lib --cells sky130_fd_sc_hd__nand3_1 --char build/char``, held to two cores) wrote, which also gave ``lib/sample/``.

The table below gives, for each arc, the lines run as grid lines on each axis, the index written, the values of its tables in one library (``cargo run --release --example table_size`` counts them by cell) and the transients spent on it. A domino input arc has two tables, and a clock arc's values count all its groups and its transients the runs of the state scan. A unate arc with several states writes one group, and a non-unate arc one group per state and one per sense. Every arc ended within the bound. These kept insertion misses after the last round, all on aged minus fresh delay: nand2_1 A to Y (3, the worst 0.80 ps), nand2_1 B to Y (2, 0.57 ps), clkinv_8 (5, 0.59 ps), o21ai_2 A1 to Y (1, 0.52 ps) and A2 to Y (4, 0.65 ps), xnor2_1 B to Y (6, 0.69 ps) and the domino_or8 clock arc (3, 0.58 ps). The libraries hold 43856 values each, against 48764 in those of commit cef81c7 without xnor2_1. mux2i_1 fell from 13612 to 9136 values, because S to Y no longer holds a group across both senses.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Lines run
     - Index written
     - Values
     - Transients
   * - sky130_fd_sc_hd__inv_1
     - A to Y
     - 25 x 30
     - 23 x 29
     - 2668
     - 6924
   * - sky130_fd_sc_hd__nand2_1
     - A to Y
     - 24 x 29
     - 23 x 27
     - 2484
     - 6564
   * - sky130_fd_sc_hd__nand2_1
     - B to Y
     - 22 x 27
     - 20 x 26
     - 2080
     - 5300
   * - sky130_fd_sc_hd__buf_1
     - A to X
     - 9 x 7
     - 8 x 6
     - 192
     - 496
   * - sky130_fd_sc_hd__nand3_1
     - A to Y
     - 29 x 25
     - 26 x 22
     - 2288
     - 6564
   * - sky130_fd_sc_hd__nand3_1
     - B to Y
     - 27 x 25
     - 21 x 23
     - 1932
     - 5992
   * - sky130_fd_sc_hd__nand3_1
     - C to Y
     - 28 x 24
     - 24 x 22
     - 2112
     - 6000
   * - sky130_fd_sc_hd__clkinv_8
     - A to Y
     - 27 x 28
     - 23 x 28
     - 2576
     - 6916
   * - sky130_fd_sc_hd__o21ai_2
     - A1 to Y
     - 19 x 19
     - 18 x 19
     - 1368
     - 3208
   * - sky130_fd_sc_hd__o21ai_2
     - A2 to Y
     - 27 x 23
     - 22 x 22
     - 1936
     - 5496
   * - sky130_fd_sc_hd__o21ai_2
     - B1 to Y, three states
     - 23 x 31
     - 22 x 28
     - 2464
     - 19920
   * - sky130_fd_sc_hd__mux2i_1
     - A0 to Y, two states
     - 26 x 24
     - 26 x 23
     - 2392
     - 11464
   * - sky130_fd_sc_hd__mux2i_1
     - A1 to Y, two states
     - 27 x 24
     - 26 x 23
     - 2392
     - 11856
   * - sky130_fd_sc_hd__mux2i_1
     - S to Y, four groups
     - 18 x 19
     - 17 x 16
     - 4352
     - 5848
   * - sky130_fd_sc_hd__xnor2_1
     - A to Y, four groups
     - 19 x 19
     - 18 x 15
     - 4320
     - 6152
   * - sky130_fd_sc_hd__xnor2_1
     - B to Y, four groups
     - 26 x 23
     - 24 x 21
     - 8064
     - 10520
   * - sky130_fd_sc_hd__ebufn_2
     - A to Z
     - 10 x 7
     - 8 x 6
     - 192
     - 572
   * - sky130_fd_sc_hd__ebufn_2
     - TE_B to Z, three_state_enable
     - 18 x 20
     - 17 x 19
     - 1292
     - 3240
   * - sky130_fd_sc_hd__ebufn_2
     - TE_B to Z, three_state_disable
     - 11 x 7
     - 11 x 2
     - 88
     - 644
   * - domino_or4
     - INk to OUT, each of four
     - 7 x 7
     - 5 x 7
     - 70
     - 344
   * - domino_or4
     - CLK to OUT, seven groups
     - 12 x 13
     - 9 x 11
     - 2772
     - 7884
   * - domino_or8
     - INk to OUT, each of eight
     - 7 x 7
     - 5 x 7
     - 70
     - 344
   * - domino_or8
     - CLK to OUT, eleven groups
     - 17 x 15
     - 13 x 13
     - 7436
     - 21900

The arcs of each cell now spend these transients in all, against the sums of the same table for the characterisation before this method (the libraries of commit cef81c7): inv_1 6924 (10576 before), nand2_1 11864 (16648), buf_1 496 (496), nand3_1 18556 (25164), clkinv_8 6916 (9704), o21ai_2 28624 (42016), mux2i_1 29168 (53616), xnor2_1 16672 (29256), ebufn_2 4456 (5736), domino_or4 9260 (10004) and domino_or8 24652 (38252), 157588 against 241468, or 65%. mux2i_1 S to Y ran a 30 x 31 index before and wrote 28 x 26 in three groups, and xnor2_1 A and B to Y ran 20 x 23 and 30 x 37 and wrote 19 x 15 and 26 x 31.

``jostle unseen`` compares the libraries with direct aged runs at 24 fixed-seed points per arc and edge, each at least 2% from every grid line and characterised shift. Half of them are uniform in log slew, log load and shift over the characterised range, and half lie in the three cells of the index where that edge's aged minus fresh delay table bends most. Each point gives both edges, so every arc and edge is compared at 36 points. Interpolation is bilinear in slew and load and quadratic in the shift. A domino cell is run on its precharged benches. Its input groups hold the output rise alone, so they are compared on the rise and draw their band points from the rise table only. Groups that are electrically alike share the points of one arc, and the report lists each such set. The input groups of one domino output form a set, and so do its clock groups whose ``when`` has exactly one input high. Each member gets an even share of the uniform and of the band points, which at the default count gives 6 points to each input group and 9 to each single-input clock group of domino_or4. Every other clock group gets the full count, and the default clock group is compared with the largest delay and the largest slew of the sensitising states, each taken on its own. Where the inputs other than the clock are interchangeable in the netlist, because each gates an identical device between the same nodes, one state stands for each number of high inputs, which is 4 states for domino_or4 and 8 for domino_or8 instead of 15 and 255. The state scan of domino_or4 gives equal delays to 0.01 ps within each such class. The count must give every member of a set at least one uniform and one band point. Its report is ``doc/results/unseen_tt.md``, from ``jostle unseen --corner tt --libs lib --count 24 --seed 1`` on the libraries of commit 9c2db48, with the histograms ``unseen_tt_delay.svg`` and ``unseen_tt_slew.svg`` beside it. The tables of Z are run with Z's capacitance from each library taken off the load, quadratic in the shift between libraries. The disable groups' zero slews are compared with the zero slews of their runs and left out of the slew histogram. A band point is drawn only in an interval whose width is at least half clear of its two lines, because insertion can leave intervals too narrow to draw in. Every point holds 5% or 2 ps on delay and slew, and 1 ps on aged minus fresh delay. The table below gives the worst of each figure by cell, each with its group. The percentage is that of the same point.

.. list-table::
   :header-rows: 1

   * - Cell
     - Largest delay error
     - Largest slew error
     - Largest aged minus fresh error
   * - inv_1
     - 1.66 ps, 0.35% (A to Y rise)
     - 1.08 ps, 0.21% (A to Y fall)
     - 0.46 ps (A to Y rise)
   * - nand2_1
     - 3.52 ps, 0.35% (A to Y fall)
     - 9.55 ps, 1.00% (A to Y fall)
     - 0.36 ps (B to Y rise)
   * - buf_1
     - 2.28 ps, 0.44% (A to X fall)
     - 4.40 ps, 1.24% (A to X fall)
     - 0.36 ps (A to X fall)
   * - nand3_1
     - 3.89 ps, 0.36% (C to Y fall)
     - 15.01 ps, 1.35% (A to Y fall)
     - 0.51 ps (A to Y rise)
   * - clkinv_8
     - 1.89 ps, 0.50% (A to Y rise)
     - 1.22 ps, 0.65% (A to Y rise)
     - 0.44 ps (A to Y rise)
   * - o21ai_2
     - 6.24 ps, 1.03% (A2 to Y fall)
     - 8.49 ps, 0.73% (A2 to Y rise)
     - 0.52 ps (A2 to Y rise)
   * - mux2i_1
     - 7.11 ps, 1.00% (A0 to Y fall)
     - 7.32 ps, 0.55% (A0 to Y rise)
     - 0.58 ps (S to Y negative_unate group, rise)
   * - xnor2_1
     - 7.88 ps, 1.23% (B to Y negative_unate group, fall)
     - 10.63 ps, 0.84% (B to Y negative_unate group, rise)
     - 0.62 ps (A to Y negative_unate group, rise)
   * - ebufn_2
     - 4.04 ps, 1.07% (A to Z fall)
     - 3.23 ps, 0.28% (TE_B to Z enable rise)
     - 0.28 ps (TE_B to Z enable rise)
   * - domino_or4
     - 5.86 ps, 2.02% (IN1 to OUT)
     - 1.78 ps, 1.42% (CLK to OUT fall, IN3 alone high)
     - 0.37 ps (default CLK group, rise)
   * - domino_or8
     - 7.16 ps, 1.12% (CLK to OUT fall, every input high)
     - 2.95 ps, 1.09% (default CLK group, rise)
     - 0.43 ps (CLK to OUT fall, IN3 alone high)

Before the groups per sense, mux2i_1 S to Y worst errors were 1.70 ps (0.36%) on delay, 0.85 ps on slew and 0.47 ps on aged minus fresh, all in the group of state !A0&A1, at the points drawn for its old index. With the groups per sense they are 2.46 ps (0.41%), 1.04 ps and 0.58 ps. xnor2_1 was not in the libraries before.

Before it draws any point, ``jostle unseen`` checks every entry of every cell_rise, cell_fall, rise_transition and fall_transition table at each shift against the quadratic through the same entry at the other three shifts. For 0 mV and 80 mV the quadratic is extrapolated. The entry must lie within 5% or 2 ps of the quadratic, with the bound taken at the quadratic's value and its magnitude used for the negative delays of disable groups. The unseen points sample only a few dozen cells of each table, so a single wrong entry can pass them, and this check covers the rest. Groups are matched across the libraries by cell, related pin, pin, timing type, ``when`` and timing sense. A group that one library lacks, a table whose index differs between shifts and a table whose values do not fit its index are errors. Every miss is listed with its library, group, table, position in the index, entry, quadratic and bound (the first 20 and a count), and the command exits 1 before any run. On the libraries of commit cef81c7 the check covered 195056 entries, and the worst used 0.86 of its bound, in the cell_fall table of the mux2i_1 S to Y non_unate group at 80 mV, which the groups per sense have replaced. On the libraries of commit 9c2db48 it covers 224960 entries, and the worst uses 0.27 of its bound (xnor2_1 B to Y fall_transition, the group of state A, at 80 mV, 0.8631 ns and 9.66 fF). Note that an entry of less than about 2 ps, such as a cell_fall near zero at a slow input and a light load, can be doubled without a miss, because the change stays within the 2 ps floor.

signoff simulates the libraries again at all four corners. In the whole run of ``signoff run signoff/jostle.toml`` on the libraries of commit 9c2db48, 1720 of the 1760 delay, slew and capacitance items of the arcs check passed. The 40 others are delays and slews of ebufn_2's A to Z and enable groups, where signoff places the table load itself on Z (see Three-state cells), and they stand on ``signoff/pending`` as tool rows. The median error of the fresh tables against the kit's tables (plain netlists) was 6.21% against a limit of 25%, with xnor2_1 now among them (5.35% at commit cef81c7 without it). The domino cells have no kit table and are not in that median. ``doc/results/kit_error_tt.svg`` is the histogram of those errors, drawn by ``jostle histogram`` from that run's ``models/reference.tt.csv``.

Benchmark
---------

``cargo run --release --example bench_char WORKERS CELL ...`` characterises cells at tt from nothing, at the four shifts, and prints for each the decks, transients, wall time and the index, values and transients of every arc. The figures below come from the runs that made the results of the libraries of commit 9c2db48, on an 8-core machine where two runs went on at once, one held to six cores and one to the other two, each with an empty run cache. Times include the model load of each deck. The nand3_1 row is the sample stage's command held to two cores, beside a six-core run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Wall time
     - Workers
     - Transients
   * - sky130_fd_sc_hd__xnor2_1
     - 376 s
     - 6
     - 16672
   * - sky130_fd_sc_hd__mux2i_1
     - 716 s
     - 6
     - 29168
   * - domino_or8
     - 988 s
     - 6
     - 24652
   * - sky130_fd_sc_hd__o21ai_2
     - 870 s
     - 6
     - 28624
   * - domino_or4
     - 330 s
     - 6
     - 9260
   * - sky130_fd_sc_hd__clkinv_8
     - 328 s
     - 6
     - 6916
   * - sky130_fd_sc_hd__buf_1
     - 21 s
     - 2
     - 496
   * - sky130_fd_sc_hd__inv_1
     - 172 s
     - 2
     - 6924
   * - sky130_fd_sc_hd__nand2_1
     - 417 s
     - 2
     - 11864
   * - sky130_fd_sc_hd__ebufn_2
     - 838 s
     - 2
     - 4456
   * - sky130_fd_sc_hd__nand3_1
     - 788 s
     - 2
     - 18556

The sample stage (nand3_1 characterised afresh and written at 0 and 50 mV) took 789 s held to two cores while the other six characterised xnor2_1 and mux2i_1, or 0.085 s of one core a transient. In the clean-clone CI run at commit c64bb81, held to two cores, the stage took 1249 s for 25176 transients. In the clean-clone CI run of commit 6e6db48, held to two cores with nothing else running, the stage took 757 s, and in that of commit cdf45b3 761 s. Both are over the 12 minutes that the stage aims at. The stage is about 1430 s of work for one core (the user time of two runs of the same command), so two fully used cores need about 715 s, and the stage will fall clearly below 12 minutes only with fewer transients, not with a better spread of the decks. Dealing the points over decks of up to 96, held to two cores, gave the same two libraries line for line and took 789 s, and starting the longest decks first was still in its last round after 740 s when it was stopped.

Before this method, every edge ran for 0.3 ns + 1.5 ramps + 80 kohm times the load with the largest step at 10 ps, and the review's run of the README's quick start at commit a247367 spent 2097 s of its 3056 s on clkinv_8 at 0.57 s a transient. The step that follows the output edge brought clkinv_8 to 0.30 s a transient, and the alter decks and the new insertion to 6916 transients in 328 s with 6 workers.
