#!/usr/bin/env bash
# Activity dump of a mapped netlist for calc
set -uo pipefail

if [ $# -ne 4 ]; then
    echo "usage: scripts/calc_vcd.sh MAPPED TESTBENCH MODELS VCD" >&2
    exit 2
fi
mapped=$1 bench=$2 models=$3 vcd=$4
limit=${VVP_TIMEOUT:-600}
work=${vcd%.vcd}.sim
what="$bench on $mapped"

fail() {
    echo "vcd FAIL $what: $*"
    exit 1
}

# Check the tools and inputs first
for tool in iverilog vvp timeout; do
    command -v $tool >/dev/null || fail "$tool is not found"
done
for file in "$mapped" "$bench"; do
    [ -f "$file" ] || fail "$file is missing"
done
[ -d "$models" ] || fail "the model folder $models is missing"
[[ $limit =~ ^[0-9]+$ ]] && [ "$limit" -gt 0 ] || fail "the time limit $limit s is not a whole number above zero"

# Take the testbench module as the root
count=$(grep -cE '^[[:space:]]*module[[:space:]]+' "$bench")
[ "$count" -eq 1 ] || fail "$bench must declare exactly one module at a line start, found $count"
top=$(sed -nE 's/^[[:space:]]*module[[:space:]]+([A-Za-z_][A-Za-z0-9_$]*).*/\1/p' "$bench")
[ -n "$top" ] || fail "the module name of $bench cannot be read"

# Find a model for every cell type of the mapped netlist, as Yosys writes instances
source "$(dirname "${BASH_SOURCE[0]}")/cell_models.sh"
cell_models "$mapped" "$models"
echo "vcd: $top on $mapped with ${#files[@]} cell models from $models"

# Compile with the specify delays
rm -rf "$work"
mkdir -p "$work" "$(dirname "$vcd")"
rm -f "$vcd"
if ! iverilog -g2012 -gspecify -s "$top" -o "$work/bench.vvp" "$bench" "$mapped" "${files[@]}" >"$work/compile.log" 2>&1; then
    sed 's/^/    /' "$work/compile.log" | head -20
    fail "iverilog cannot compile the testbench (log $work/compile.log)"
fi

# Run and dump
echo "vcd: running $top into $vcd"
timeout "$limit" vvp -n "$work/bench.vvp" +vcd="$vcd" >"$work/run.log" 2>&1
status=$?
sed 's/^/    /' "$work/run.log"
[ $status -ne 124 ] || fail "vvp timed out after $limit s (log $work/run.log)"
[ $status -eq 0 ] || fail "vvp exited with $status (log $work/run.log)"
if grep -qE '^(ERROR|FATAL|WARNING)' "$work/run.log"; then
    fail "the run printed an error or warning (log $work/run.log)"
fi

# Check the dump
[ -f "$vcd" ] || fail "no VCD was written to $vcd"
[ -s "$vcd" ] || fail "the VCD $vcd is empty"
grep -q '^\$enddefinitions' "$vcd" || fail "the VCD $vcd has no \$enddefinitions line"
last=$(grep -E '^#[0-9]+$' "$vcd" | tail -1)
[ -n "$last" ] || fail "the VCD $vcd holds no time step"
echo "vcd PASS $what: $vcd, $(wc -c <"$vcd") bytes, last time step ${last#\#} in the VCD timescale"
