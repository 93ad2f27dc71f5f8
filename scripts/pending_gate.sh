#!/usr/bin/env bash
# Print the pending list and refuse accuracy rows
set -euo pipefail

pending=${1:-signoff/pending}
if [ ! -f "$pending" ]; then
    echo "pending FAIL: $pending is missing"
    exit 1
fi

echo "--- $pending"
cat "$pending"
echo "---"

# Judge each row
# An arcs row is an accuracy row unless its item names the cell, the corner and
# a kind of figure other than delay or slew (capacitance, energy, leakage or a
# constraint), because a wildcard or a bare check would also cover delay and slew.
awk '
    /^[ \t]*$/ || /^[ \t]*#/ { next }
    {
        rows++
        key = $1
        if (NF < 4) {
            printf "pending FAIL: line %d needs a key and a reason of three words or more: %s\n", NR, $0
            bad++
            next
        }
        count = split(key, field, ":")
        if (count < 2 || field[1] == "" || field[2] == "") {
            printf "pending FAIL: line %d has no KEY of the form NAME:CHECK[:ITEM]: %s\n", NR, key
            bad++
            next
        }
        item = substr(key, length(field[1]) + length(field[2]) + 3)
        accuracy = 0
        if (field[1] == "accuracy" || field[2] == "reference") {
            accuracy = 1
        } else if (field[2] == "arcs") {
            split(item, part, "/")
            accuracy = part[3] !~ /^(capacitance|energy|leakage|setup|hold|recovery|removal|pulse)$/
        }
        if (accuracy) {
            printf "pending FAIL: line %d lists an accuracy check, which must never be pending: %s\n", NR, key
            bad++
        }
    }
    END {
        if (bad) exit 1
        printf "pending: %d rows, no accuracy check among them\n", rows
    }
' "$pending"
