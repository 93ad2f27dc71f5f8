Aged timing with calc
=====================

``jostle calc`` tells you how much slower a design is after a stated lifetime of a stated workload. It reads a Yosys-mapped netlist of library cells, an Icarus VCD of that netlist, and the libraries of one corner at every characterised shift. From the VCD it finds the stress probability alpha of every pMOS of every instance, turns it into a threshold shift with dVth = b (alpha t)^n, and times the design with each instance's tables interpolated to its own shift. The result is an instance report and a path report.

Worked example: c17
-------------------

The ISCAS-85 c17 benchmark (``tests/fixtures/c17.v``) with the input patterns of the aging gate delay slides (section Validation and Discussion) is the worked example. Map it onto the fresh library, simulate the testbench, and run calc for three years:

.. code-block:: sh

   scripts/map_check.sh lib/jostle_tt_dv0mV.lib tests/fixtures/c17.v c17 build/calc/c17.v
   scripts/calc_vcd.sh build/calc/c17.v tests/cases/calc_c17_tb.v lib/verilog build/calc/c17.vcd
   target/release/jostle calc build/calc/c17.v --activity build/calc/c17.vcd --years 3 --reports build/calc/aged

The testbench ``tests/cases/calc_c17_tb.v`` drives N1, N2, N3 and N6 with a duty of 0.5 and periods of 8, 4, 4 and 8 ns, and N7 high for 1 ns of every 3 ns (the slides' duty of 0.33), for 240 ns. The slides' 20 ps input slew is calc's default ``--input-slew``. calc prints that the window starts at 0.117 ns, where the last cell output leaves x, and writes ``build/calc/aged/c17_instances.txt`` and ``build/calc/aged/c17_paths.txt``. The figures below are from that run at commit 6e9a31d.

.. list-table::
   :header-rows: 1

   * - Output
     - Fresh (``--shift 0``)
     - After 3 years
     - Change
   * - N22, N23 rise
     - 180.97 ps
     - 191.99 ps
     - +11.02 ps (+6.1%)
   * - N22, N23 fall
     - 166.88 ps
     - 173.25 ps
     - +6.37 ps (+3.8%)

The worst path runs from N6 falling through ``_4_`` (N3 NAND N6), ``_5_`` and ``_9_`` to N22 rising. Its instances age by 65.9, 65.9 and 59.4 mV. Across the design the shifts lie between 59.4 and 69.0 mV. The pMOS on N7, low two thirds of the time, shifts the most, and at that alpha the libraries up to 80 mV cover 7.53 years of this workload.

Stress probability
------------------

alpha of a pMOS is the share of the window in which its gate is low. For a static cell the stress table in ``lib/jostle_CORNER_stress.json`` gives the level of every pMOS gate in every input vector (see Stress tables in ``doc/characterisation.rst``), so calc only needs the time that each instance spends in each vector of its inputs. No independence between inputs is assumed, and an internal node such as the inverted select of mux2i_1 is taken from the table, not from the VCD.

A domino cell has no such table, because with the clock high and every input low it holds either state. calc follows its dynamic node from the clock and the input history instead:

.. list-table::
   :header-rows: 1

   * - pMOS
     - Gate
     - Under stress while
   * - precharge
     - CLK
     - the clock is low
   * - keeper
     - OUT
     - the dynamic node is high (OUT low)
   * - output inverter
     - dynamic node
     - the dynamic node is low (OUT high)

With the clock low the node is high. With the clock high it stays high until an input is high and then stays low until the clock falls. The changes of one VCD timestamp are applied together, so an input may fall at the instant the clock falls, but an input that falls while the clock is high stops calc with the net and the time. At the start of the window a high clock with an input high counts as evaluated.

The instance's shift is the largest dVth among its pMOS. That overstates the ageing of an arc whose own pMOS shift less, most in a domino cell that rarely discharges, where the keeper then shifts far more than the output inverter. Where the output inverter shifts more than the keeper, as with a clock that is high most of the time, the evaluation comes out slightly fast, because the table ages the keeper too and a weaker keeper speeds evaluation. A shift above the largest characterised shift (80 mV) stops calc with the instance and the lifetime the libraries cover at its largest alpha. ``--years Y`` or ``--t SECONDS`` gives the lifetime. ``--shift V`` instead puts every instance at one shift and reads no VCD.

Reading the VCD
---------------

calc reads Icarus's four-state VCD. The design's scope is the one scope that holds every net of the netlist (``calc_c17_tb.dut`` above), because a testbench's own scope often repeats the port names. ``--scope`` names it instead. No such scope, or several, is an error that lists the candidates.

The window runs from the first time that every relevant net (every input of every instance) is 0 or 1 to the last timestamp of the file. Icarus with ``-gspecify`` holds each cell output at x until its first delay, which is why the window does not start at 0. ``--from T`` starts it later, and a time before every net is settled is an error. A net at z keeps its last driven value, as a floating node keeps its charge. A net at x for no longer than ``--x-limit`` (1 ns) keeps its value from before, as on a three-state bus while its enables cross. The instance report lists every such stretch with its net, count and total time. A longer x, or a net that is never 0 or 1, is an error that names the net and the time. Note that a VCD cut short between two timestamps reads as a shorter simulation, because the format has no end marker, so check the window that calc prints.

Delay calculation
-----------------

calc follows OpenSTA's own delay calculation on the same library with no parasitics, so that both give the same arrival at every pin.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
   * - load of a net
     - rise or fall capacitance of every pin on the net at its own instance's shift, a three-state driver's own Z pin included, plus ``--port-load`` (5 fF) for each output port
   * - input ports
     - arrival 0 and slew ``--input-slew`` (20 ps) on both edges
   * - slew of a net
     - the largest over every arc that drives it, edge by edge and apart from the arrival
   * - arcs of a group
     - as OpenSTA builds them: a unate group inverts or keeps the edge, a non-unate group has all four, an enable group starts both output edges from the enabling edge and a disable group from the disabling edge (0 to Z counts as a rise)
   * - table lookup
     - bilinear in slew and load, with the first interval extended linearly below the first index value, as OpenSTA does, and a negative slew clipped to zero
   * - shift
     - quadratic in dVth through the three characterised shifts nearest the instance's shift, which reproduces every characterised shift exactly
   * - order
     - topological; a combinational loop is an error that names its nets

Every lookup below the first index value is counted in the instance report with the farthest distance, per instance and axis. A lookup above the last index value is an error that names the instance, because the library's ``max_transition`` or ``max_capacitance`` is broken there. A pin tied to a constant starts no arc.

Reports
-------

The instance report lists every instance with its shift and, for each pMOS, its gate net, alpha and dVth, then the lookups below the index and the x and z stretches. The path report gives the worst arrival at every output for each edge with its slew and load, then the path to each, with every arc's delay, slew and the arrival. ``--reports DIR`` sets the folder (default ``out/calc``), and the files are named after the module. ``--arcs FILE`` writes every arc delay, every input pin's arrival and slew and every output's arrival, for ``jostle sta-check``. calc reads and checks every input before it writes anything, so a command that stops leaves no report and no SDF behind.

SDF
---

``--sdf FILE`` writes the delays of every timed arc as SDF 3.0, at the instance shifts that calc found from the activity or at the one ``--shift`` that you gave. OpenSTA or a simulator can then time the aged design from the fresh library and the SDF:

.. code-block:: sh

   target/release/jostle calc build/calc/c17.v --activity build/calc/c17.vcd --years 3 --reports build/calc/aged --sdf build/calc/aged/c17.sdf

The file has ``TIMESCALE 1ps`` and one ``CELL`` per instance, with the cell in ``CELLTYPE`` and the instance in ``INSTANCE``. Each timed pair of pins has one ``IOPATH`` in ``DELAY ABSOLUTE``, with the rise and the fall delay. No ``INTERCONNECT`` is written, because calc has no wire delay. The groups of the library are written as follows:

.. list-table::
   :header-rows: 1

   * - Groups on one pair of pins
     - Written as
   * - one group without ``when``
     - ``(IOPATH A Y (rise) (fall))``
   * - a group with ``when``
     - ``COND`` with the group's ``sdf_cond``, as ``(COND A0&!A1 (IOPATH S Y ...))``
   * - a group without ``when`` beside conditional ones
     - ``CONDELSE``, which OpenSTA applies only to the groups without a condition
   * - groups of one condition that reach an output edge from both input edges (both senses, or a ``non_unate`` group)
     - one ``IOPATH`` for ``(posedge S)`` and one for ``(negedge S)``, whose rise value is the delay of the arc from that input edge that ends in a rise and whose fall value that of the arc that ends in a fall
   * - ``three_state_enable`` and ``three_state_disable`` of ebufn_2 TE_B to Z
     - six values ``01 10 0Z Z1 1Z Z0``: Z1 and Z0 from the enable group (TE_B falling), 0Z and 1Z from the disable group (TE_B rising), with 01 and 10 repeating Z1 and Z0

OpenSTA applies an ``IOPATH`` to every group between the two pins that its condition selects, and takes each value by the output edge of each arc. One ``IOPATH`` per sense would therefore give the arc from the other input edge the wrong value, which is why mux2i_1 S to Y and xnor2_1 A or B to Y get one ``IOPATH`` per input edge beside their ``COND`` lines. The ``sdf_cond`` of every conditional group equals its ``when``, so that the seven CLK groups of domino_or4 each read back with their own values, the group with every input high included.

Instance names are escaped. Every character other than a letter, a digit or an underscore gets a backslash (``u_a\[3\]``, ``u0\.drive``), which is how OpenSTA's SDF reader finds the instance that its Verilog reader made from the escaped identifier ``\u_a[3]``. An arc that calc does not time, such as one from an input tied to a constant, gets the empty value ``()``, and OpenSTA then lists it as unannotated. A delay that is not finite, a group with ``when`` but no ``sdf_cond``, and two groups that one ``IOPATH`` cannot tell apart each stop calc, and no file is written.

Agreement with OpenSTA
----------------------

``sta/calc_paths.tcl`` times a netlist in OpenSTA from one library alone, with a virtual clock, 20 ps input slews and 5 fF on every output, and prints every timing edge of every instance (``report_edges``), the arrival and slew at every instance input, and the worst arrival at every output. ``jostle sta-check`` then requires calc, run with ``--shift`` at the library's shift, to agree on every figure within 0.5 ps or 0.1%, whichever is larger, and to give no figure that OpenSTA lacks or the reverse. Groups are matched by pins, timing type, ``when`` condition and edges. The calc stage of ``make check`` (``scripts/calc_check.sh``) runs this on c17 and on the project's own design ``tests/cases/calc_own.v`` at each of the four shifts. The own design holds every cell that ABC picks from the libraries (inv_1, nand2_1, nand3_1, o21ai_2, mux2i_1 and xnor2_1), a net driven by two ebufn_2 with opposite enables, and a domino_or4 placed by name and clocked by a port. In the run at commit 6e9a31d:

.. list-table::
   :header-rows: 1

   * - Design
     - Figures at each shift
     - Worst difference at 0, 20, 50 and 80 mV
   * - c17
     - 76
     - 0.0005 ps at every shift
   * - calc_own
     - 200
     - 0.0005 ps at every shift

0.0005 ps is half the last digit that OpenSTA prints, so the two agree to OpenSTA's printed precision. The stage then ages both designs by their testbenches for three years.

The calc stage also reads the SDF of each aged design back. ``sta/calc_sdf.tcl`` reads the fresh library, the mapped netlist and the SDF (``read_sdf``) with the same constraints, and prints ``report_annotated_delay -cell -report_unannotated``, every timing edge with the number of its arcs that the SDF annotated, the arrival at every instance input and the worst arrival at every output. ``jostle sta-check --sdf`` then requires the following, and fails on any line that it does not understand:

.. list-table::
   :header-rows: 1

   * - Figure
     - Requirement
   * - OpenSTA's messages
     - no warning and no error
   * - cell edges in ``report_annotated_delay``
     - every edge annotated, none listed as unannotated, and as many edges as ``report_edges`` printed
   * - arcs of each edge
     - every arc annotated
   * - arc delays (``report_edges``), input pin arrivals and output arrivals (``report_checks``)
     - equal to calc's within 0.5 ps, with no figure on one side only

Slews are not compared, because OpenSTA still takes them from the one library that it read. In the run at commit 9c03254 every arc delay and arrival agreed within 0.0006 ps (52 figures of c17, 148 of the own design). The worst arrivals were:

.. list-table::
   :header-rows: 1

   * - Design
     - Output and edge
     - calc
     - OpenSTA with the SDF
   * - c17
     - N22 and N23 rise
     - 191.9922 ps
     - 191.9920 ps
   * - c17
     - N22 and N23 fall
     - 173.2546 ps
     - 173.2550 ps
   * - calc_own
     - y_domino rise, fall
     - 144.7083 ps, 146.0836 ps
     - 144.7080 ps, 146.0840 ps
   * - calc_own
     - y_mux rise, fall
     - 300.7976 ps, 135.6538 ps
     - 300.7980 ps, 135.6540 ps
   * - calc_own
     - y_shared rise, fall
     - 209.6312 ps, 161.4694 ps
     - 209.6310 ps, 161.4690 ps
   * - calc_own
     - y_sum rise, fall
     - 446.5128 ps, 412.6362 ps
     - 446.5130 ps, 412.6360 ps

The remaining outputs of the own design (y_all, y_carry and y_load) agree as closely, and ``sta-check --sdf`` prints every output in the stage's log.

``tests/calc_sdf.rs`` reads the four arcs of mux2i_1 S to Y back with ``report_dcalc`` on ``tests/cases/calc_sdf_mux.v``, a hand-made netlist in which an inverter that also drives an output port gives S a slew of 103.07 ps rising and 39.62 ps falling, and whose instance names are escaped. Every instance is at 35 mV, between two characterised shifts. The groups without ``when`` gave:

.. list-table::
   :header-rows: 1

   * - S to Y
     - calc
     - ``report_dcalc`` annotated value
   * - rise to rise
     - 185.3215 ps
     - 185.3220 ps
   * - rise to fall
     - 79.8318 ps
     - 79.8320 ps
   * - fall to rise
     - 157.6064 ps
     - 157.6060 ps
   * - fall to fall
     - 102.7675 ps
     - 102.7680 ps

The same test writes the two ``CONDELSE`` lines of S as one ``IOPATH`` without an edge and checks that ``sta-check --sdf`` then fails, because OpenSTA reads S falling to Y falling as 79.83 ps and S falling to Y rising as 185.32 ps.

Hand values
-----------

``tests/calc_hand.rs`` runs both testbenches and compares alpha and dVth of three pMOS with values worked out from the patterns, over a window that starts at a whole period of every pattern (24 ns for c17, 48 ns for the own design). The tolerance is 0.005 in alpha and 0.15 mV in dVth, so that taking gate-high time as stress, or alpha without its exponent, fails. At commit 6e9a31d:

.. list-table::
   :header-rows: 1

   * - pMOS
     - Pattern
     - Hand alpha
     - calc alpha
     - Hand dVth
     - calc dVth
   * - c17 ``_6_``, gate on N7
     - N7 high 1 ns of 3
     - 0.66667
     - 0.66667
     - 69.038 mV
     - 69.038 mV
   * - c17 ``_5_``, gate on N3 NAND N6
     - both high 2 ns of 8
     - 0.25000
     - 0.25188
     - 59.011 mV
     - 59.081 mV
   * - own design, mux2i_1 pMOS on its inverted select
     - s high 2 ns of 8
     - 0.25000
     - 0.25000
     - 59.011 mV
     - 59.011 mV

The internal net of c17 stays low 2 ns plus the difference of the NAND's rise and fall delays in each 8 ns, which is the 0.00188 by which calc differs.

Transistor-level path check
---------------------------

``jostle path`` checks calc against the circuit itself. It runs calc twice in one process, once with the instances' own shifts and once with ``--shift 0``, takes calc's worst path to one edge of one output, and simulates the whole mapped design along that path in ngspice, fresh and aged. Every instance is built from its cell's aged subcircuit, and each pMOS gets its own dVth from calc, not the instance's largest. In the fresh run every dVth is 0. For c17 at three years:

.. code-block:: sh

   target/release/jostle path build/calc/c17.v --to N22 --edge rise --activity build/calc/c17.vcd --years 3 -o build/path/c17_N22_rise.txt

The command takes calc's ageing and timing options (``--activity``, ``--years`` or ``--t``, ``--scope``, ``--x-limit``, ``--from``, ``--shift``, ``--libs``, ``--corner``, ``--input-slew`` and ``--port-load``) and these:

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--to OUTPUT``
     - output port at the end of the path
   * - ``--edge rise|fall``
     - edge of that output
   * - ``--through NET``
     - take the worst path to the output that passes through NET; a net on no timed path to it is an error
   * - ``--set INPUT=0|1``
     - hold an input port at a level; may be repeated
   * - ``--vary INPUT``
     - run the path with an input port at each level, for an input that only changes a load; may be repeated, up to three
   * - ``-o REPORT``
     - report to write

Side levels
~~~~~~~~~~~

The start of the path is driven by a ramp whose time between the library's slew thresholds is ``--input-slew``, and every other input port is held at a constant level. jostle evaluates the cells' Liberty functions with the start before and after its edge, for every level of the inputs that ``--set`` leaves free, and keeps a set of levels when all of these hold:

- every net of the path takes the edge that the path gives it,
- every side pin of every instance on the path is stable, and meets the ``when`` of the timing group that calc took where the group has one,
- a three-state net on the path has exactly one enabled driver, the path's own, before and after the edge,
- no domino input falls while its clock is high.

Sets that put the same levels on the side pins of the path's instances are one side state, and the first set found stands for it. Every side state is simulated fresh and aged, and the slowest aged path gives the figures, because each Liberty table holds the slowest state that its ``when`` allows. The report lists the levels and path delays of every state. A path that no set sensitises is an error that names the path and gives the reason of the set that got furthest along it. More than 16 free inputs, or more than 16 side states, is an error, and you can then fix some inputs with ``--set``.

Note that a level that only changes the load, such as the A input of the idle driver on a three-state net, is not part of the side state, so a plain run takes the first level found. ``--vary`` runs every level of such an input, each with its own side states and its own slowest run.

Deck
~~~~

The deck (``templates/path.sp``) holds every instance of the design with its own shifts, a DC source on every side input, ``--port-load`` on every output port, and a ``.nodeset`` on the dynamic node of every domino cell at the level that its output gives before the edge. Every net of the path is measured at the library's thresholds, and an arc's delay runs from the input threshold on its input net to the output threshold on its output net. The step is a tenth of the fastest edge on the path, kept between 0.05 and 2 ps, and the run lasts twice calc's path delay plus four slews and 0.2 ns. Any of these is an error:

- a path net more than 10% of VDD away from its rail before the edge or at the end of the run,
- a net that crosses its output threshold a second time,
- a missing or garbled measure, or a failed ngspice run.

At most three runs go at once, each on one ngspice thread, in a temporary folder that is removed afterwards, so only the report is kept.

Gates
~~~~~

.. list-table::
   :header-rows: 1

   * - Gate
     - Bound
   * - calc's path delay against ngspice's, fresh and aged
     - 10%
   * - each arc's ageing (aged less fresh) in calc against its ageing in ngspice
     - 1 ps

The second gate is the one that fails when calc applies no ageing, or the wrong ageing, because a path within 10% cannot tell an aged calc from a fresh one.

With ``--vary`` the path delay must hold 10% at every level. calc's figures cannot depend on a level that only changes a load, while ngspice's do, so each arc's ageing must then lie within 1 ps of the band that ngspice's ageing spans over the levels. Where nothing is varied the band is ngspice's one value, and the gate is the plain 1 ps. On the own design's shared net the idle driver's A moves the ageing of u_first's A rise to Z rise from 11.29 ps (A high) to 13.87 ps (A low) in the run at commit 9c03254, 2.58 ps apart, so no static figure could hold 1 ps of both. The report gives, arc by arc, calc fresh and aged, ngspice fresh and aged, the ageing of each and their difference, then the path totals and each gate with PASS or FAIL. A missed gate makes the command exit with status 1 after the report is written.

Results
~~~~~~~

The path stage of ``make check`` runs ``scripts/path_check.sh build/path build/calc`` on the designs that the calc stage mapped and simulated. It times every output and edge of c17 and of the own design, aged three years by their testbenches. The outputs behind the net ``shared`` (y_shared and y_load) run with ``--vary a``, because ``a`` drives the idle driver's A through an inverter and moves only the net's load, and the worst paths through ``shared`` to those outputs run once more with ``--through shared``. The stage prints every report and fails when a path misses 10% or an arc misses its ageing bound, unless that path's ageing is listed in ``signoff/pending`` as ``path:ageing:NAME``. A listed path is still run and printed, a listed path that passes fails the stage so that the list cannot go stale, and a path delay outside 10% is never excused. In the run at commit 9c03254 the stage took 42 s on two cores, and the checked paths gave the figures below (in ps and %; the ageing column is calc's ageing less ngspice's at the arc where it differs most, or less the nearest end of ngspice's band where A is varied):

.. list-table::
   :header-rows: 1

   * - Path
     - calc fresh, aged
     - ngspice fresh, aged
     - Path error fresh, aged
     - Largest ageing difference
   * - c17 N22 rise
     - 180.97, 191.99
     - 180.62, 192.01
     - +0.19, -0.01
     - -0.67 (``_9_`` A fall to Y rise)
   * - c17 N22 fall
     - 166.88, 173.25
     - 166.86, 172.40
     - +0.01, +0.50
     - +0.83 (``_9_`` A rise to Y fall)
   * - c17 N23 rise
     - 180.97, 191.99
     - 180.64, 192.03
     - +0.18, -0.02
     - -0.67 (``_7_`` A fall to Y rise)
   * - c17 N23 fall
     - 166.88, 173.25
     - 166.90, 172.43
     - -0.01, +0.48
     - +0.83 (``_7_`` A rise to Y fall)
   * - own y_mux rise
     - 271.65, 300.80
     - 275.02, 303.18
     - -1.22, -0.79
     - +0.99 (``_4_`` S rise to Y rise)
   * - own y_mux fall
     - 133.63, 135.65
     - 126.18, 128.36
     - +5.90, +5.68
     - -0.15 (``_4_`` S fall to Y fall)
   * - own y_sum rise
     - 410.01, 446.51
     - 401.56, 435.86
     - +2.10, +2.45
     - +2.02 (``_4_`` S rise to Y rise), listed
   * - own y_sum fall
     - 380.29, 412.64
     - 381.71, 412.29
     - -0.37, +0.08
     - +0.99 (``_4_`` S rise to Y rise)
   * - own y_carry rise
     - 258.23, 272.60
     - 257.53, 272.59
     - +0.27, +0.00
     - -0.44 (``_5_`` A2 fall to Y rise)
   * - own y_carry fall
     - 352.02, 382.84
     - 357.39, 387.08
     - -1.50, -1.10
     - +0.59 (``_5_`` A2 rise to Y fall)
   * - own y_all rise
     - 76.16, 83.63
     - 76.12, 83.22
     - +0.05, +0.50
     - +0.38 (``_3_`` C fall to Y rise)
   * - own y_all fall
     - 69.78, 69.55
     - 70.21, 70.00
     - -0.61, -0.64
     - -0.02 (``_3_`` C rise to Y fall)
   * - own y_shared rise, idle A high / low
     - 192.87, 209.63
     - 178.12 / 195.80, 193.04 / 213.26
     - +8.28 / -1.50, +8.59 / -1.70
     - +0.33 (``_2_`` B fall to Y rise)
   * - own y_shared fall, idle A high / low
     - 155.65, 161.47
     - 160.12 / 151.16, 165.52 / 156.92
     - -2.79 / +2.97, -2.44 / +2.90
     - +0.13 (u_first A fall to Z fall)
   * - own y_load rise, idle A high / low
     - 235.01, 248.36
     - 243.38 / 239.93, 255.84 / 253.61
     - -3.44 / -2.05, -2.93 / -2.07
     - +0.11 (u_first A fall to Z fall)
   * - own y_load fall, idle A high / low
     - 267.52, 286.62
     - 257.60 / 271.98, 273.27 / 291.56
     - +3.85 / -1.64, +4.88 / -1.69
     - +0.36 (``_2_`` B fall to Y rise)
   * - own y_domino rise
     - 136.25, 144.71
     - 135.82, 143.70
     - +0.32, +0.70
     - +0.30 (u_domino IN2 rise to OUT rise)
   * - own y_domino fall
     - 137.51, 146.08
     - 138.21, 146.73
     - -0.51, -0.44
     - +0.05 (u_domino CLK fall to OUT fall)

Every path holds 10%, fresh and aged, at both levels of the idle driver's A. The ebufn_2 stage alone (u_first A to Z) is +7.6% on the rise with the idle A high and -5.0% with it low, and -5.4% and +1.5% on the fall, now that Z's capacitance is taken by delay equivalence (see Three-state cells in the characterisation guide). With the charge figure of 3.035 fF before it, the rise with the idle A high was +11.4% and the path to y_shared +11.1%. ngspice ages that rise 11.29 ps with the idle A high and 13.87 ps with it low, and calc's 12.80 ps lies inside that band.

One path misses its ageing bound and is listed. On y_sum rise calc ages mux2i_1 ``_4_`` S rise to Y rise 29.14 ps against ngspice's 27.13 ps. calc looks every arc of an instance up at its largest dVth, here 70.35 mV on the pMOS gated by S, while the two pMOS that charge Y shift by 59.0 and 69.0 mV. The same arc on y_mux rise, y_sum fall and y_carry fall holds (+0.99, +0.99 and +0.53 ps), because ngspice ages it 28.16 to 28.61 ps there, where the gates it drives sit at other levels and the arc is 11 to 13 ps slower fresh. Design review row W1 gives the two per-pMOS rules that were measured against this case.

Speed
-----

On a 64 by 32 multiplier of 13,592 instances (``tests/cases/bench_multiplier.v``), ``scripts/bench_calc.sh`` times calc with ``--shift 0`` against OpenSTA's read and ``report_checks``, each on one core. calc took 0.58 times OpenSTA's wall time and 0.72 times its peak memory (``doc/results/calc_benchmark.md``).
