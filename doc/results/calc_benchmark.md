# calc against OpenSTA on 13,592 instances

Written from `scripts/bench_calc.sh build/bench 6` at commit 793c4ba, on an 8-core machine with other jobs running, each command held to core 6 by `taskset`. The design is `tests/cases/bench_multiplier.v` (64 by 32 bits), mapped by `scripts/bench_design.sh` onto `lib/jostle_tt_dv0mV.lib` in 21.4 s: 4,536 nand2_1, 4,397 xnor2_1, 2,510 inv_1, 1,542 o21ai_2, 606 nand3_1 and 1 mux2i_1. OpenSTA runs `sta/bench_time.tcl` (read the library and the netlist, link, constrain, `report_checks`). calc runs `jostle calc build/bench/bench_multiplier.v --shift 0`, which reads the four libraries of the corner, times every arc and writes both reports. Each tool ran three times, alternately, and the table gives the medians.

| tool | wall time (s) | peak memory (MB) |
|---|---|---|
| OpenSTA, read and report_checks | 1.26 | 66.7 |
| calc --shift 0 | 0.72 | 48.2 |
| ratio, calc over OpenSTA | 0.57 | 0.72 |

calc is within the aim of twice OpenSTA's time. About 0.22 s of its 0.72 s is reading and checking the four libraries, which is what calc takes on c17, and the rest is the netlist, the delay calculation and the reports. OpenSTA reads one library.
