#!/usr/bin/env bash
# calc against OpenSTA on the benchmark multiplier, on one core
set -uo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: scripts/bench_calc.sh OUTDIR [CORE]" >&2
    exit 2
fi
outdir=$1 core=${2:-0}
jostle=${JOSTLE:-target/release/jostle}
runs=${BENCH_RUNS:-3}

fail() {
    echo "bench FAIL: $*"
    exit 1
}

# Check the tools first
for tool in sta taskset /usr/bin/time awk; do
    command -v "$tool" >/dev/null || fail "$tool is not found"
done
[ -x "$jostle" ] || fail "$jostle is not built"

# Map the multiplier
scripts/bench_design.sh "$outdir" || fail "the benchmark design was not mapped"
mapped=$outdir/bench_multiplier.v

# Time one command, printing wall seconds and peak resident kB
measure() {
    local log=$1
    shift
    taskset -c "$core" /usr/bin/time -v "$@" >"$log.out" 2>"$log.time" || { tail -5 "$log.time"; return 1; }
    awk -F': ' '/Elapsed \(wall clock\)/ { n = split($2, part, ":"); seconds = 0; for (i = 1; i <= n; i++) seconds = seconds * 60 + part[i] }
        /Maximum resident set size/ { memory = $2 }
        END { if (seconds == "" || memory == "") exit 1; printf "%.3f %d\n", seconds, memory }' "$log.time"
}

# Alternate the two tools so that both see the same load
for run in $(seq 1 "$runs"); do
    sta_figures=$(JOSTLE_LIBERTY=lib/jostle_tt_dv0mV.lib JOSTLE_NETLIST=$mapped measure "$outdir/sta_$run" sta -no_init -no_splash -exit sta/bench_time.tcl) || fail "OpenSTA stopped in run $run"
    grep -qE '^(Warning|Error)' "$outdir/sta_$run.out" && fail "OpenSTA printed a warning or error in run $run"
    calc_figures=$(measure "$outdir/calc_$run" "$jostle" calc "$mapped" --shift 0 --reports "$outdir/reports") || fail "calc stopped in run $run"
    echo "bench run $run: OpenSTA $sta_figures, calc $calc_figures (s, kB)"
    echo "$run $sta_figures $calc_figures" >>"$outdir/runs.txt"
done

# Report the medians and their ratios
instances=$(grep -cE '^  sky130_fd_sc_hd__[a-z0-9_]+ ' "$mapped")
sort -n -k2 "$outdir/runs.txt" | awk -v runs="$runs" -v instances="$instances" '
    { sta_time[NR] = $2; sta_memory[NR] = $3; calc_time[NR] = $4; calc_memory[NR] = $5 }
    function median(values,   n, i, j, sorted, swap) {
        n = runs
        for (i = 1; i <= n; i++) sorted[i] = values[i]
        for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++) if (sorted[j] < sorted[i]) { swap = sorted[i]; sorted[i] = sorted[j]; sorted[j] = swap }
        return sorted[int((n + 1) / 2)]
    }
    END {
        a = median(sta_time); b = median(calc_time); c = median(sta_memory); d = median(calc_memory)
        printf "| tool | wall time (s) | peak memory (MB) |\n|---|---|---|\n"
        printf "| OpenSTA, read and report_checks | %.2f | %.1f |\n", a, c / 1024
        printf "| calc --shift 0 | %.2f | %.1f |\n", b, d / 1024
        printf "| ratio, calc over OpenSTA | %.2f | %.2f |\n", b / a, d / c
        printf "\n%d instances, median of %d runs of each on one core\n", instances, runs
    }'
