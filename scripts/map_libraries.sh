#!/usr/bin/env bash
# Map one design onto every written library and simulate it with the library's Verilog models
set -uo pipefail

if [ $# -lt 4 ]; then
    echo "usage: scripts/map_libraries.sh DESIGN TOP OUTDIR LIBERTY ..." >&2
    exit 2
fi
design=$1 top=$2 outdir=$3
shift 3
pending=${PENDING:-signoff/pending}

if [ ! -f "$pending" ]; then
    echo "map FAIL: $pending is missing"
    exit 1
fi

mapped=0 listed=0 failed=0
for liberty in "$@"; do
    # Look up a listed miss
    key="map:$liberty"
    row=$(awk -v key="$key" '$1 == key' "$pending")

    # A missing library is never excused
    if [ ! -f "$liberty" ]; then
        echo "map FAIL $top on $liberty: the library is missing"
        failed=$((failed + 1))
        continue
    fi

    place=${liberty%.lib}
    netlist=$outdir/${place#/}/$top.v
    if scripts/map_check.sh "$liberty" "$design" "$top" "$netlist"; then
        if [ -n "$row" ]; then
            echo "map FAIL: nothing fails under the pending row $key, so remove the row"
            failed=$((failed + 1))
        elif scripts/sim_check.sh "$netlist" "$design" "$top" "$(dirname "$liberty")/verilog"; then
            mapped=$((mapped + 1))
        else
            failed=$((failed + 1))
        fi
    elif [ -n "$row" ]; then
        echo "map listed miss: $row"
        listed=$((listed + 1))
    else
        failed=$((failed + 1))
    fi
done

echo "map: $top mapped onto and simulated with $mapped libraries, $listed listed misses, $failed failures"
[ $failed -eq 0 ]
