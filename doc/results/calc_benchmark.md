# calc against OpenSTA on 13,592 instances

Written from `scripts/bench_calc.sh build/bench 6` at commit b96eea1, on an 8-core machine while a CI run held two other cores, each command held to core 6 by `taskset`. The design is `tests/cases/bench_multiplier.v` (64 by 32 bits), mapped by `scripts/bench_design.sh` onto `lib/jostle_tt_dv0mV.lib`: 4,536 nand2_1, 4,397 xnor2_1, 2,510 inv_1, 1,542 o21ai_2, 606 nand3_1 and 1 mux2i_1. OpenSTA runs `sta/bench_time.tcl` (read the library and the netlist, link, constrain, `report_checks`). calc runs `jostle calc build/bench/bench_multiplier.v --shift 0`, which reads the four libraries of the corner, times every arc and writes both reports. Each tool ran three times, alternately, and the table gives the medians.

| tool | wall time (s) | peak memory (MB) |
|---|---|---|
| OpenSTA, read and report_checks | 0.84 | 66.7 |
| calc --shift 0 | 0.49 | 48.3 |
| ratio, calc over OpenSTA | 0.58 | 0.72 |

calc is within the aim of twice OpenSTA's time. About 0.22 s of its 0.49 s is reading and checking the four libraries, which is what calc takes on c17, and the rest is the netlist, the delay calculation and the reports. OpenSTA reads one library.

An earlier run of the same script at commit 793c4ba, on a more loaded machine, gave 1.26 s against 0.72 s (ratio 0.57) and the same memories, so the wall times move with the load and the ratio does not.
