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
# A delay or slew row whose reason starts with "tool:" says that signoff's own
# bench is wrong for that figure. It must name one cell and the kind of figure,
# and the unseen check, which compares every arc of the libraries with direct
# runs, stands in for it. The kit reference and the project's own accuracy
# checks are never excused, by a tool row or any other.
# A fit row, fit:CORNER:GROUP/TABLE, leaves one table out of the fit file, as
# a cell row leaves a cell out of the libraries. It must name one group and a
# delay or slew table, because the fit's unseen gate covers every written piece.
awk '
    /^[ \t]*$/ || /^[ \t]*#/ { next }
    {
        rows++
        key = $1
        reason = $0
        sub(/^[ \t]*[^ \t]+[ \t]+/, "", reason)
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
        } else if (field[1] == "path") {
            # Only the per-arc ageing of a timed path may be a listed case; its delay is an accuracy gate
            if (field[2] != "ageing" || item == "" || item ~ /[*?]/) {
                printf "pending FAIL: line %d is a path row that does not name the ageing of one path: %s\n", NR, key
                bad++
                next
            }
            paths++
        } else if (field[1] == "fit") {
            if (item == "" || item ~ /[*?]/ || item !~ /\/(cell_rise|cell_fall|rise_transition|fall_transition)$/) {
                printf "pending FAIL: line %d is a fit row that does not name one group and one table: %s\n", NR, key
                bad++
                next
            }
            models++
        } else if (field[2] == "arcs") {
            split(item, part, "/")
            accuracy = part[3] !~ /^(capacitance|energy|leakage|setup|hold|recovery|removal|pulse)$/
            if (accuracy && reason ~ /^tool:/) {
                if (part[1] == "" || part[1] ~ /[*?]/ || part[3] !~ /^(delay|slew)$/) {
                    printf "pending FAIL: line %d is a tool row that does not name one cell and a delay or slew item: %s\n", NR, key
                    bad++
                    next
                }
                printf "pending: line %d is a tool row, and the unseen check stands in for it: %s\n", NR, key
                tools++
                accuracy = 0
            }
        }
        if (accuracy) {
            printf "pending FAIL: line %d lists an accuracy check, which must never be pending: %s\n", NR, key
            bad++
        }
    }
    END {
        if (bad) exit 1
        printf "pending: %d rows, %d of them tool rows, %d fitted tables left out and %d path ageing cases, no accuracy check among them\n", rows, tools, models, paths
    }
' "$pending"
