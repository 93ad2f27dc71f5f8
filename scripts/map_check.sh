#!/usr/bin/env bash
# Map one design onto one library
set -euo pipefail

if [ $# -ne 4 ]; then
    echo "usage: scripts/map_check.sh LIBERTY DESIGN TOP MAPPED" >&2
    exit 2
fi
liberty=$1 design=$2 top=$3 mapped=$4
log=${mapped%.v}.log
output=${mapped%.v}.out

# Check the inputs first
for file in "$liberty" "$design"; do
    if [ ! -f "$file" ]; then
        echo "map FAIL $top on $liberty: $file is missing"
        exit 1
    fi
done

# Run Yosys with a short TMPDIR, on which ABC depends
mkdir -p "$(dirname "$mapped")"
rm -f "$mapped" "${mapped%.v}.stat"
if ! TMPDIR=/tmp yosys -q -l "$log" -c yosys/map.tcl -- "$liberty" "$design" "$top" "$mapped" >"$output" 2>&1; then
    reason=$(grep -m1 '^ERROR' "$log" || echo "yosys stopped without an error line")
    # ABC prints its own complaint only on standard output
    cause=$(grep -m1 -i 'cannot be used' "$output" || true)
    echo "map FAIL $top on $liberty: $reason${cause:+ ($cause)} (log $log)"
    exit 1
fi

# Report the cells used
if [ ! -s "$mapped" ]; then
    echo "map FAIL $top on $liberty: no mapped netlist in $mapped"
    exit 1
fi
cells=$(awk '/^ +[0-9]+ +[A-Za-z_][A-Za-z0-9_]*$/ && !/ (wires|bits|ports|cells|memories|processes)$/ {printf "%s%s x%s", sep, $2, $1; sep=", "}' "${mapped%.v}.stat")
echo "map PASS $top on $liberty: $cells"
