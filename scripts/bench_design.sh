#!/usr/bin/env bash
# Benchmark design for calc against OpenSTA
set -uo pipefail

if [ $# -ne 1 ]; then
    echo "usage: scripts/bench_design.sh OUTDIR" >&2
    exit 2
fi
outdir=$1
design=${BENCH_DESIGN:-tests/cases/bench_multiplier.v}
top=${BENCH_TOP:-bench_multiplier}
liberty=${BENCH_LIBERTY:-lib/jostle_tt_dv0mV.lib}
minimum=${BENCH_MINIMUM:-10000}
mapped=$outdir/$top.v

fail() {
    echo "bench FAIL $top: $*"
    exit 1
}

# Check the tools and inputs first
command -v yosys >/dev/null || fail "yosys is not found"
for file in "$design" "$liberty" yosys/map.tcl scripts/map_check.sh; do
    [ -f "$file" ] || fail "$file is missing"
done
[[ $minimum =~ ^[0-9]+$ ]] || fail "the least instance count $minimum is not a whole number"

# Map onto the library
echo "bench: mapping $top from $design onto $liberty"
start=$(date +%s.%N)
scripts/map_check.sh "$liberty" "$design" "$top" "$mapped"
status=$?
seconds=$(awk -v start="$start" -v end="$(date +%s.%N)" 'BEGIN { printf "%.1f", end - start }')
[ $status -eq 0 ] || fail "the mapping failed after $seconds s"
echo "bench: mapped in $seconds s"

# Count the instances, as Yosys writes them
instances=$(awk '/^  [A-Za-z_][A-Za-z0-9_$]* [^;]* \($/ { count++ } END { print count + 0 }' "$mapped")
cells=$(awk '/^ +[0-9]+ +cells$/ { print $1; exit }' "${mapped%.v}.stat")
[ "$instances" = "$cells" ] || fail "$mapped holds $instances instances, but Yosys counted ${cells:-no} cells"
[ "$instances" -ge "$minimum" ] || fail "$mapped holds $instances instances, fewer than $minimum"
echo "bench PASS $top: $mapped holds $instances instances, at least $minimum"
