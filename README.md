# jostle

jostle characterises sky130 standard cells for NBTI ageing and writes Liberty libraries of the aged cells. Each pMOS of a cell netlist gets its own DC source in series with its gate, which raises its |Vth| by the shift dVth = b * (alpha * t)^n of the domino paper (section 2, Eq. 1). jostle fills SPICE deck templates for the rewritten cell, runs ngspice 45 in batch mode over a slew and load grid at every shift, reads the `.measure` results and writes NLDM tables. Every table value comes from a completed ngspice run of this project, and the Liberty header (thresholds, units, operating conditions) is taken unchanged from the kit's header of the same corner.

A library is named after its corner and shift, so `jostle_tt_dv50mV` holds the tt corner with every pMOS shifted by 50 mV. Yosys and OpenSTA read the libraries, and `signoff` simulates them again against the same aged netlists.

## Quick start

The released libraries are already in `lib/`: `jostle_tt_dv0mV.lib`, `jostle_tt_dv20mV.lib`, `jostle_tt_dv50mV.lib` and `jostle_tt_dv80mV.lib`, with the Verilog models of their cells in `lib/verilog/`, the fitted delay and slew polynomials of every table in `lib/jostle_tt_fit.json`, and the pMOS gate levels of every cell in `lib/jostle_tt_stress.json`. You can read them into OpenSTA or Yosys without running jostle.

To characterise a cell yourself, set `PDK_ROOT` to the folder that holds sky130A, build jostle and write an aged library of one cell:

    export PDK_ROOT=/path/to/pdks
    cargo build --release --locked
    target/release/jostle lib --corner tt --dvth 0.05 -o out/aged_tt_50mV.lib --cells sky130_fd_sc_hd__inv_1

This command characterised inv_1 from an empty `out/` in 73 s with six workers on six cores (5.3 minutes of one core). jostle stops when `PDK_ROOT` is not set, and it has no default. A `lib` command characterises the cells it needs into `out/char`, always at the shifts 0, 20, 50 and 80 mV so that the libraries share one table index, and later commands reuse those results. Verilog models of the cells are written to `out/verilog/`. While it runs, the progress line on standard error counts the cells done, the decks and points of the present round and the time left in that round.

Without `--cells`, `lib` characterises all eleven cells. When the libraries of `lib/` were made, that took about 60 minutes on 8 cores: six cells took 3608 s on six cores, while the other five took 2236 s on the remaining two, about 7.3 hours of one core in all (see Benchmark in `doc/characterisation.rst`).

To run every test and the sign-off, as CI does:

    make check

## Commands

| command | result |
|---|---|
| `jostle dvth --alpha 0.5 --t 1e8` | threshold shift for a stress probability and a time in seconds (`--years Y` also works), refused above 1 V as outside the model |
| `jostle netlist --corner tt_dv50` | aged netlists in `build/netlists/CORNER/CELL.sp`, with no simulation; cells can be named or given as netlist files |
| `jostle char sky130_fd_sc_hd__nand3_1 --grid slew,load --dvth 0,0.02,0.05,0.08` | characterisation results in `out/char/CORNER/CELL.json` |
| `jostle char FILE.spice` | the same for the subcircuit of a netlist file (see Cell netlists) |
| `jostle lib --corner tt --dvth 0.05 -o FILE` | Liberty library at one shift, plus `verilog/CELL.v`, the corner's fit file `jostle_CORNER_fit.json` and its stress file `jostle_CORNER_stress.json` beside it |
| `jostle unseen --corner tt --libs lib` | the libraries of every shift and their fit file compared with direct aged runs at unseen points, reports and error histograms in `build/unseen/`; exits 1 on a miss of a table or a fit, and before any run on a library that does not cover the corner, on a table entry that strays from the other shifts, or on a fit file that does not cover the libraries |
| `jostle single-fit --corner tt --libs lib` | one set of Eq. 3 and 4 fitted to nand2_1 A to Y over the slides' own range and compared, with the piecewise fit, at unseen points (report and histograms in `build/single/`) |
| `jostle same-fit BUILT COMMITTED` | checks that every table of a rebuilt fit file is fitted or left out exactly as in the committed one |
| `jostle same-stress BUILT COMMITTED` | checks that every stress table of a rebuilt stress file equals the committed one |
| `jostle calc top.v --activity run.vcd --years 3` | each instance's shift from the activity of an Icarus VCD, and the design timed with the libraries of every shift; instance and path reports in `out/calc/` (see calc below) |
| `jostle calc top.v --shift 0.05` | the same with every instance at one shift and no VCD |
| `jostle sta-check CALC STA` | checks that the figures of `calc --arcs` agree with what `sta/calc_paths.tcl` prints from OpenSTA, within 0.5 ps or 0.1%; with `--sdf`, that what `sta/calc_sdf.tcl` prints with calc's SDF agrees within 0.5 ps |
| `jostle path top.v --to OUT --edge rise --activity run.vcd --years 3 -o FILE` | calc's worst path to an output simulated in ngspice over the whole mapped design, fresh and aged with each pMOS at its own dVth, against calc's path delay (10%) and each arc's ageing (1 ps); see the transistor-level path check in `doc/calc.rst` |
| `jostle histogram --reference CSV -o FILE.svg` | error histogram of the fresh tables against the kit's, from a signoff run |
| `jostle size --typical --fanin N -o FILE.spice` | netlist of a footed domino OR of N inputs, sized by the typical rules (see Domino cells) |

`--jobs N` sets the number of parallel ngspice runs of `char` and `lib` (default: every core), and `--char DIR` moves the characterisation results. The corners are tt and tt_dv20, tt_dv50 and tt_dv80, which are tt with every pMOS shifted by 20, 50 or 80 mV.

Every command checks its inputs and its output paths before the first simulation, and an error names the file (and line, where there is one). A command that stops on a bad input leaves no output file and no new folder behind. Every output (library, Verilog model, result, report, histogram and netlist) is written to a temporary file in its own folder and then renamed over the path, so a full disk or a stop leaves the old file or none, never a cut one.

### Libraries of a corner

`lib` reuses the saved result of a cell when it was characterised at least at the four library shifts. A result at other shifts stops `lib` with the command that characterises the cell again, for example `jostle char CELL --dvth 0,0.02,0.05,0.08 --char DIR`, and an unreadable or incomplete result stops it with the file named. Each result keeps a hash of the subcircuit it was characterised from, and a result of another netlist than the cell's present one also stops `lib` with that command. Only a missing result is characterised. The shifts of a corner are one model, so a cell with an arc that breaks the bound at any shift is left out of every library of the corner, and `lib` prints one line for each such arc. The `Command:` line in the library header repeats `--cells` and `--char` where they were given, so it writes the same library again.

`unseen` first reads the four libraries of the corner and fails, naming what is missing, unless each holds every cell and arc of the others. Each must also hold every cell that signoff judges, from `[library] cells` and `[[cell]] name` in `signoff/jostle.toml` and the files it includes, unless `signoff/pending` lists the cell as `jostle:liberty:CELL/CORNER/present` (CORNER may be `*`). `--signoff` and `--pending` name other files. These files are read strictly, and a line that cannot be read is an error.

The cells built so far are domino_or8, domino_or4, sky130_fd_sc_hd__nand3_1, __o21ai_2, __mux2i_1, __xnor2_1, __clkinv_8 and __ebufn_2 of the specification, with __inv_1, __nand2_1 and __buf_1 added so that ABC can map a design onto a library. audit is not built yet, and it stands in `signoff/pending` with the reason.

### Fitted polynomial

Beside the tables, `jostle char` fits the aged delay polynomial (Eq. 3 of the aging gate delay slides) to every cell_rise and cell_fall table, and the output slew polynomial (Eq. 4) to every rise_transition and fall_transition table, in load, input slew and shift. The fit is piecewise over the table's own index, and `lib` writes the fits of a corner to `jostle_CORNER_fit.json`. Each piece gives its slew and load range and the coefficients of the slides' terms, in seconds, for the variables scaled to [-1, 1] over its range and over the corner's shifts (0 to 80 mV). A table that no set of pieces fits within 5% or 2 ps is listed in the file's `left_out` with its reason, and in `signoff/pending` as `fit:CORNER:GROUP/TABLE`, and its Liberty table stays in the libraries. The method and the figures are in `doc/characterisation.rst` (Fitted polynomial).

### Stress tables

`jostle char` also stores the cell's stress table, from which calc takes the stress probability of each pMOS. For a static cell it holds the level of every pMOS gate in every input vector, found by one operating point per vector, fresh. For a domino cell it gives each pMOS its role (precharge, keeper or inverter) from its connections. `lib` writes the tables of its cells to `jostle_CORNER_stress.json`. The deck, the rules and the file are described in `doc/characterisation.rst` (Stress tables).

### calc

`jostle calc` times a Yosys-mapped netlist with the libraries of a corner at every shift, each instance at the shift that its own workload gives after the lifetime you state. It takes alpha of every pMOS from an Icarus VCD of the netlist and the stress tables, and follows OpenSTA's own delay calculation, with which it agrees within 0.5 ps or 0.1% on c17 and on the project's own design at every shift. With the slides' input patterns, c17's worst arrival goes from 180.97 ps fresh to 191.99 ps after three years (the calc stage at commit 6e9a31d). The options are below, and the method, the c17 example and the checks are in `doc/calc.rst`.

| option | default | meaning |
|---|---|---|
| `--activity VCD` | | Icarus VCD of the netlist |
| `--years Y`, `--t SECONDS` | | lifetime |
| `--shift V` | | every instance at one shift, with no VCD |
| `--scope S` | the one scope that holds every net of the netlist | VCD scope of the design |
| `--x-limit T` | `1n` | longest x that keeps a net's value from before |
| `--from T` | when every relevant net is first 0 or 1 | start of the window |
| `--input-slew T` | `20p` | slew of every input port |
| `--port-load C` | `5f` | load on every output port |
| `--libs DIR`, `--corner C` | `lib`, `tt` | libraries `jostle_C_dvNmV.lib` and the stress file |
| `--reports DIR` | `out/calc` | folder of `TOP_instances.txt` and `TOP_paths.txt` |
| `--arcs FILE` | | every arc delay and arrival, for `sta-check` |
| `--sdf FILE` | | SDF 3.0 of every timed arc at the instance shifts, which OpenSTA reads back in the calc stage (see SDF in `doc/calc.rst`) |

Times and capacitances take a SPICE scale suffix (f, p, n, u, m) or a plain value in seconds or farads.

## Cell netlists

When you give `jostle char` a file ending in `.spice` or `.sp`, it characterises the subcircuit in that file. If the file holds several subcircuits, the one named like the file without its extension is taken. The subcircuit must be flat, built from kit transistors only, with at least one pMOS, and the Liberty cell gets its name. The netlist reader refuses a device line that it cannot read, an X line whose model is not a device of the kit (a `sky130_fd_pr__` nfet or pfet of the tt model section, or the resistor and diode of the kit cells), a parameter of a kit device that is not a number, a W or L written as a number that is not above zero, and an M line. The decks hold the netlist text, so an edited netlist is never answered from the run cache.

A subcircuit named like a kit cell takes its pins, functions, pg_pins and area from the kit Liberty and LEF, as a cell given by name does. Any other subcircuit needs fact lines, which are comment lines that begin with `* jostle` and can stand anywhere in the file.

| fact line | meaning |
|---|---|
| `* jostle pin A input` | A is an input |
| `* jostle pin Y output function "!(A&B)"` | Y is an output with this Liberty function |
| `* jostle pin Z output function "A" three_state "!EN"` | a three-state output, off while the condition holds; `char` benches one that has a single enable pin and one state of the other inputs for each output level |
| `* jostle area 5.0048` | cell area in um^2 |
| `* jostle max_capacitance 0.146494` | largest output load in pF, the top of the load index |

Every port other than VPWR, VGND, VPB and VNB needs exactly one pin line, and a function can name input pins only. VPWR and VGND must be ports. These four ports become the pg_pins, of type primary_power, primary_ground, nwell and pwell. A fact line that is unknown, garbled or repeated, a missing fact, or a pin that is not a port stops jostle with the file and line. Other comment lines are ignored, and fact lines in a file of a kit cell are refused. `tests/cases/nand3_renamed.spice` is an example.

A comment whose first word is a near miss of `jostle` is refused with its file and line, because a misspelt fact would otherwise be dropped. A near miss is `jostle` in other case (`Jostle`), or with one letter missing (`jostl`), wrong (`jostla`) or added (`josttle`), or two neighbouring letters swapped (`jostel`). A word that goes on past the whole of `jostle`, such as `jostles`, is not a near miss.

Before any simulation the facts are checked against the devices, for a kit cell as for a file:

* Every input must drive the gate of a transistor. An input that no device reaches, or that reaches only a drain or source, is named with its pin line.
* A three-state output is evaluated at switch level (an nMOS conducts with its gate high, a pMOS with its gate low) in every input state, for a cell of at most 12 inputs. It must be off wherever its condition holds and driven to its function elsewhere. An inverted condition is named as such, and an output whose level the switches cannot settle stops jostle too.
* A cell with no precharge fact must hold no domino stage. A domino stage is a pMOS from VPWR to an inner node whose gate also gates an nMOS on a path of nMOS from that node to VGND, where another nMOS of that path is gated by a net that drives no pMOS of the node's pull-up. That last condition tells a domino stage from a static inverter such as the one inside buf_1. No subcircuit of the kit has such a stage.

A cell name that is not a kit cell, given to `char` or to `lib --cells`, is read from `cells/NAME.spice`. `lib --cells` also takes netlist files, and looks for the result of a file under `--char` by its subcircuit name, where `char` saves it.

## Domino cells

`cells/domino_or4.spice` and `cells/domino_or8.spice` are footed domino OR cells. They are generated files, and you change one by running its command again:

    target/release/jostle size --typical --fanin 8 -o cells/domino_or8.spice

The fan-in can be 1 to 16. The subcircuit `domino_orN` has the ports CLK, IN0 to IN(N-1), OUT, VPWR, VGND, VPB and VNB, and OUT is `CLK&(IN0|IN1|...)`. An input may rise while CLK is high, but it must fall only while CLK is low, because a discharged dynamic node stays low until the next precharge. The Liberty function and the Verilog model assume this rule, so a simulation with them does not show the false evaluation that follows when the rule is broken. The devices are those of the hd cells, sky130_fd_pr__nfet_01v8 with its bulk on VNB and sky130_fd_pr__pfet_01v8_hvt with its bulk on VPB, sized by the typical rules of the domino paper (section 2):

| device | gate | drain and source | W (um) | L (um) |
|---|---|---|---|---|
| `Xprecharge` (pMOS) | CLK | VPWR, dynamic node | 1.0 | 0.15 |
| `Xpull0` to `XpullN-1` (nMOS) | IN0 to IN(N-1) | dynamic node, foot | 0.65 | 0.15 |
| `Xfoot` (nMOS) | CLK | foot, VGND | 0.78 | 0.15 |
| `Xkeeper` (pMOS) | OUT | VPWR, dynamic node | 0.42, wider only if needed | 0.33, bisected and put on the 5 nm grid |
| `Xout_n` (nMOS) | dynamic node | OUT, VGND | 0.65 | 0.15 |
| `Xout_p` (pMOS) | dynamic node | OUT, VPWR | 2.6 | 0.15 |

`jostle size` measures three things in ngspice at tt, 25 C and 1.8 V:

* The keeper length is bisected at W = 0.42 um between 0.15 um and 1 um until the keeper's saturation current (|Vgs| = |Vds| = VDD) is 15% of the current of one input path, within 0.5%. The input path is one pull-down nMOS over the foot, with both gates and the dynamic node at VDD. The length is then moved to the nearest point of the kit's 5 nm manufacturing grid and the ratio is measured again. If it is no longer within 0.5% of 15%, the keeper width is searched on the same grid at that length, from 0.42 um (the narrowest bin of the hvt pMOS models) to 1 um, and the grid width nearest the target is taken. If no grid width comes within 0.5%, the command stops and names the nearest ratio it found.
* The input capacitance of sky130_fd_sc_hd__inv_16 pin A, which is the load of the sizing rules and of audit, is measured rise and fall by charge over the swing, as `jostle char` measures pin capacitance.
* max_capacitance is the load at which the slower OUT edge reaches the header's default_max_transition (1.5 ns at tt) within 0.5%, with every pMOS shifted by 80 mV, the largest library shift. The load is bisected between 1 fF and 2 pF. The testbench (`templates/domino_edges.sp`) starts precharged with CLK low, raises CLK and then IN0 with the other inputs low, which gives the OUT rise of evaluation, and lowers CLK again, which gives the OUT fall of precharge. CLK and IN0 switch with a slew of 0.05 ns. OUT must stay low until IN0 rises and come within 1% of VDD of each rail before the next edge, or the command stops.

A bisection whose target lies outside its bracket, or that is not within 0.5% after 40 halvings, stops the command. Every width and length of the cell must be on the 5 nm grid as written, and max_capacitance is bisected with the devices as written and measured again at the load as written.

In both written cells the keeper length bisects to 0.329297 um and goes to L = 0.33 um, where the keeper carries 29.093 uA against 194.862 uA in the input path. The ratio reached is 14.93%, inside the 0.5% tolerance, so the keeper keeps W = 0.42 um. Note that the width can only grow from 0.42 um, so a grid length that leaves the ratio more than 0.5% above 15% stops the command. The command prints the keeper W, L and the ratio reached, and the header comment gives them with the bisected length. In both written cells the OUT rise sets max_capacitance, because the 80 mV shift slows the inverter pMOS. Fresh, the OUT fall is the slower edge at that load.

The header comment of the file names the command, every measured figure and the edge that set max_capacitance. The fact lines (see Cell netlists) give the pins, the function, the area, max_capacitance in pF and the precharge condition `"!CLK"`. The area has no layout behind it. It is the sum over the devices of (W + 1 um) x (L + 1 um), which allows 0.5 um around every gate.

`tests/domino.rs` checks that every W and L of both cells is a whole number of 5 nm steps, and compares the written figures with decks of its own: an operating point of the input path and the keeper at the written W and L, whose current ratio must be within 0.5% of 15%, the small-signal capacitance of inv_16 pin A averaged over 19 bias points, and a transient of each cell at its max_capacitance with its own 80 mV gate sources.

`jostle char domino_or4` characterises the cell with precharged testbenches, and the libraries hold both domino cells with `dont_use : true`, so that they are placed only by name. Its testbenches, groups and state scan are described in `doc/characterisation.rst` (Domino cells).

## Tools

| tool | use |
|---|---|
| Rust and cargo | build and unit tests |
| ngspice 45 | every simulation |
| sky130A PDK in `$PDK_ROOT` (required) | device models (`libs.tech/combined`), cell netlists and Liberty headers |
| Yosys with ABC | mapping check of every written library |
| OpenSTA (`sta`) | reading the libraries, run by signoff and by the map stage, and the delay calculation that calc must agree with |
| Icarus Verilog (`iverilog`, `vvp`) | simulation of the Verilog models, run by signoff and by the map stage, and the testbenches whose VCDs calc reads |
| `signoff` | sign-off of the libraries, the rebuilt sample and the planted faults |
| GNU make, patch, gawk, git | `make check`, and signoff for the planted faults and the list of tracked files |
| `kill` (procps) | the signal test of `jostle` with a stand-in ngspice |

The project needs `signoff` installed on the machine. Its configuration is `signoff/jostle.toml`, which includes the locked `signoff/jostle.limits.toml`.

The crates are those that the specification names (clap, nom, nalgebra, rayon) plus serde, serde_json, anyhow, indicatif, sha2 and ctrlc.

## Testing

`make check` runs the stages below in order and prints the elapsed time of each. `.ci/run` installs make, patch, gawk, git, coreutils, grep, sed, procps and ca-certificates with apt-get where they are missing, checks that every tool is present and then runs `make check`, which must end within 60 minutes on 2 cores. ngspice, OpenSTA, Yosys, Icarus Verilog and `signoff` are not Debian packages on the CI machine, so `.ci/run` only checks for them.

| stage | what it does |
|---|---|
| build | `cargo build --release --locked` |
| test | `cargo test --release --locked`, including the Id-Vg test of the gate shift in ngspice |
| netlist | `jostle netlist` at every corner, which writes the netlists that signoff simulates |
| unseen | `jostle unseen`: the four libraries must hold the same cells and arcs and every cell that signoff judges, and every table entry is first checked against the quadratic through the same entry at the other three shifts, within 5% or 2 ps, then 24 fixed-seed points per arc and edge, half of them where aged minus fresh delay bends most, clear of every grid line and shift, against direct aged runs; 5% or 2 ps on delay and slew, 1 ps on aged minus fresh delay |
| sample | characterises nand3_1 afresh into `build/char` and writes `build/sample/jostle_tt_dv0mV.lib` and `jostle_tt_dv50mV.lib` |
| selftest | tests of the mapping check, the simulation check, the three-state net check, the activity dump, the benchmark design, the calc check (a stand-in OpenSTA whose first arc delay is 0.4 ps off must pass and 0.6 ps off must fail), its SDF read-back (an arc or output 0.4 ps off passes and 0.6 ps off fails, and a missing IOPATH, a misnamed instance or an empty SDF fails) and the pending gate |
| map | maps ISCAS-85 c17 (`tests/fixtures/c17.v`) with Yosys onto every library in `lib/` and `build/sample/`, and onto the libraries in `lib/` a design that places domino_or4 by name beside static logic (`tests/cases/map_placed_or4.v`), an enabled OR4 that ABC must build from static cells (`tests/cases/map_enable_or4.v`), logic that fits o21ai_2, mux2i_1 and xnor2_1 (`tests/cases/map_complex.v`) and a net driven by two ebufn_2 placed by name (`tests/cases/map_three_state.v`), then simulates each mapped netlist against the RTL, prints the cells that each mapping used and times the three-state net in OpenSTA |
| calc | maps c17 and the own design `tests/cases/calc_own.v` onto the fresh library, times each in OpenSTA with `sta/calc_paths.tcl` and in calc with `--shift` at each of the four shifts and requires `jostle sta-check` to pass, then simulates each design's testbench (`tests/cases/calc_c17_tb.v`, `tests/cases/calc_own_tb.v`) and ages it by three years of that activity with `--sdf`, then reads each SDF back into OpenSTA (`sta/calc_sdf.tcl`), which must annotate every arc with no warning and give calc's arc delays and output arrivals within 0.5 ps (`jostle sta-check --sdf`, `scripts/calc_check.sh`) |
| path | `scripts/path_check.sh build/path build/calc`: `jostle path` on every output and edge of c17 and of the own design, aged three years by their testbenches, the outputs behind the net of two ebufn_2 with the idle driver's A at each level (`--vary`), and the worst paths through that net; fails when any path misses 10%, or when an arc's ageing misses 1 ps on a path that `signoff/pending` does not list as `path:ageing:NAME` |
| signoff | `signoff run signoff/jostle.toml`, whole |
| pending | prints `signoff/pending` and refuses any accuracy check on it |
| histogram | draws the error histogram of the fresh tables against the kit's, from signoff's `models/reference.tt.csv`, into `build/histograms/` |

The mapping check fails when a mapped netlist holds a cell that is not in the library, or a domino cell that its source did not place. A missing or unreadable library always fails.

Each mapped netlist is then simulated in Icarus Verilog with `-gspecify`, using the Verilog models in the `verilog/` folder beside the library, against the RTL (`scripts/sim_check.sh`). The testbench applies every ordered pair of input vectors, holds each vector for 1 ns and compares every output at the end of the step, about five times the 0.18 ns in which mapped c17 settles with fresh delays. `SIM_STEP` sets another step in ns. A mismatch fails the stage and prints the vectors, and so do a missing model, a compile error and a testbench that prints no verdict. An output left at x or z also fails, even where the RTL agrees, because no design of the stage may leave a net undriven.

The three-state design drives one net from two ebufn_2 whose enables are opposite, so that exactly one of them drives it at a time. The net goes to output `y` and to a NAND2 input. `scripts/three_state_check.sh` reads each library and its mapped netlist into OpenSTA with `sta/three_state_net.tcl`, which sets a 20 ps input slew and a 0.5 fF load on every output, reports the shared net with `report_net` and times a path from an input through each ebufn_2 to `y`. The pin capacitance that `report_net` prints must equal the sum over every pin of the net, taken from the same Liberty file for rise and fall, plus the port load, within half a unit of the last printed digit. That sum includes the `capacitance` of both Z pins, because OpenSTA adds the driver's own pin capacitance to the net and the ebufn_2 tables are indexed by that total. The check fails on any OpenSTA warning or error, a missing tool or file, a missing report section, a line it cannot parse, a Z pin without `capacitance` and a run longer than 120 s. `STA` names another OpenSTA program and `STA_TIMEOUT` another limit in seconds.

Only a last line of `SIGNOFF PASS` means the libraries are signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, and CI accepts it. CI fails when signoff fails, when an unseen point misses, or when an accuracy check stands on the pending list: a delay or slew item of the signoff arcs check (unless its reason begins with `tool:`, as below), a reference item, or a project row whose key starts with `accuracy:`.

## Pending list

`signoff/pending` holds one row a line, a key and a plain reason. Keys of the form `jostle:CHECK:ITEM` are signoff items that fail today. A cell that is not built is listed as `jostle:liberty:CELL/*/present`. A row whose reason begins with `tool:` names signoff items where signoff's own bench is wrong for the design, for example its load on a three-state output. `scripts/pending_gate.sh` accepts such a row on delay or slew only for one named cell, and the unseen check stands in for it. Other keys are the project's own: `plan:` rows name parts of the specification not built yet, `map:LIBRARY` rows name a library that Yosys cannot map onto, with the cause, and a `path:ageing:NAME` row names a timed path of the path stage on which an arc's ageing misses 1 ps, with the figures. A path's delay holds 10% or fails CI, and the pending gate refuses any other `path:` row. A `map:` row under which the mapping passes, or a `path:` row whose path passes, fails `make check`, so the list cannot go stale.

## Libraries

The libraries in `lib/` are generated files. `make libs` writes them again at the four shifts with all eleven cells, together with their Verilog models in `lib/verilog/`. One model of a cell serves every shift. Its path delays are the fresh table entries at the index point nearest 20 ps input slew and 5 fF load, the largest over the arc's side states. Each kit cell keeps the kit cell's `cell_footprint`, and each of its outputs keeps the kit's `max_transition`. A domino cell is its own footprint, and its output takes the header's `default_max_transition`. `lib/sample/` holds the committed sample (nand3_1 at 0 and 50 mV), which `make check` builds again and signoff compares with the committed copy.

### Non-unate arcs

An arc whose output follows the input in some side states and opposes it in others, such as S to Y of mux2i_1 or either input of xnor2_1, has one timing group for each state, with its `when` and `sdf_cond`. Beside them it has one group without `when` for each sense, `positive_unate` and `negative_unate`, which holds the slowest of that sense's states, as the kit's library writes these cells. OpenSTA takes the worst group between two pins, so it times the arc as a single slowest group would.

### Three-state outputs

A three-state output such as Z of ebufn_2 is written with the `three_state` condition of its kit cell and one `capacitance`, the mean of its rise and fall capacitance with the driver off. Every other output has no capacitance. The control pin of the output has two timing groups, each with all four tables and no `when`. The `three_state_enable` group holds Z to 1 in cell_rise and Z to 0 in cell_fall. The `three_state_disable` group holds 0 to Z in cell_rise and 1 to Z in cell_fall, and slews of zero, as the kit's do, because the driver makes no edge when it turns off and OpenSTA warns on a disable group without slew tables. The tables of Z are indexed by the whole net, Z's own capacitance included, because OpenSTA adds it to the load (see Three-state cells in `doc/characterisation.rst`).

In the Verilog model the output is assigned as `assign Z = (TE_B) ? 1'bz : (A);`, and the path from the control pin takes the six delays of Verilog, each from the typical entry of one table:

| specify delay | table |
|---|---|
| 01 and z1 | cell_rise of the enable group |
| 10 and z0 | cell_fall of the enable group |
| 0z | cell_rise of the disable group |
| 1z | cell_fall of the disable group |

A control pin has no plain 0 to 1 edge, so 01 and 10 repeat the enable delays to keep every delay inside the range of its own tables. A disable delay can be negative at slow input slews, and it is written as it is.

## References

The domino paper is "An optimization method for NBTI-aware design of domino logic circuits in nano-scale CMOS" (M. Houshmand Kaffashian, R. Lotfi, K. Mafinezhad, H. Mahmoodi). The aging gate delay slides are "Aging Gate Delay Model at Logic Circuit under NBTI Effect" (Guo Haixia, East China Normal University, 2016).
