#!/usr/bin/env bash
# calc's worst paths against whole-design ngspice runs, fresh and aged
set -uo pipefail

if [ $# -ne 2 ]; then
    echo "usage: scripts/path_check.sh OUTDIR CALCDIR" >&2
    exit 2
fi
outdir=$1
calcdir=$2
jostle=${JOSTLE:-target/release/jostle}
pending=${PENDING:-signoff/pending}
years=3
failed=0
checked=0
listed=0
summary=()
ran=()

fail() {
    echo "path FAIL $*"
    failed=$((failed + 1))
}

# Check the tools and calc's designs first
command -v ngspice >/dev/null || { echo "path FAIL: ngspice is not found"; exit 1; }
[ -f "$pending" ] || { echo "path FAIL: $pending is missing"; exit 1; }
[ -x "$jostle" ] || { echo "path FAIL: $jostle is not built"; exit 1; }
for file in c17.v c17.vcd calc_own.v calc_own.vcd; do
    [ -f "$calcdir/$file" ] || { echo "path FAIL: $calcdir/$file is missing; run scripts/calc_check.sh $calcdir first"; exit 1; }
done
mkdir -p "$outdir"

# Pull one figure out of a report line
figure() {
    sed -n "s/^[A-Z]* $1.*$2 \([-+0-9.]*\).*/\1/p" "$3" | head -n 1
}

# Check one path: a name for its report, then the arguments of jostle path
check() {
    local name=$1
    shift
    local report=$outdir/$name.txt
    local log=$outdir/$name.log
    rm -f "$report"
    checked=$((checked + 1))
    echo
    echo "path: $name: jostle path $*"
    "$jostle" path "$@" -o "$report" >"$log" 2>&1
    local status=$?
    if [ ! -s "$report" ]; then
        fail "$name: no figures ($(grep '^jostle:' "$log" | tail -n 1))"
        summary+=("$name  no figures")
        return
    fi
    sed -n '/^Path:/,$p' "$report"
    local line
    line="$name  fresh $(figure 'path delay fresh' error "$report")%  aged $(figure 'path delay aged' error "$report")%  ageing $(figure 'ageing per arc' difference "$report") ps"
    summary+=("$line")
    ran+=("$name")
    local row
    row=$(awk -v key="path:ageing:$name" '$1 == key' "$pending")
    if [ $status -eq 0 ] && grep -q '^Result: PASS' "$report"; then
        if [ -n "$row" ]; then
            fail "$name passes, so its row in $pending must go: $row"
        else
            echo "path PASS $name"
        fi
    elif [ $status -ne 0 ] && grep -q '^Result: FAIL' "$report"; then
        # A listed ageing miss is a known case and is kept in; a path delay
        # outside 10% is an accuracy miss and is never excused
        if [ -n "$row" ] && ! grep -q '^FAIL path delay' "$report"; then
            echo "path MISS $name, listed in $pending: $(grep '^FAIL' "$report" | sed 's/ (bound.*//' | paste -sd ';' -)"
            listed=$((listed + 1))
        else
            fail "$name: $(grep '^FAIL' "$report" | sed 's/ (bound.*//' | paste -sd ';' -)"
        fi
    else
        fail "$name: jostle exited $status with a report that does not say so (log $log)"
        return
    fi
    rm -f "$log"
}

# Every output and edge of each design, aged by its testbench
for top in c17 calc_own; do
    netlist=$calcdir/$top.v
    outputs=$(awk '$1 == "output" { sub(";", "", $2); print $2 }' "$netlist")
    [ -n "$outputs" ] || fail "$top: $netlist declares no output"
    for output in $outputs; do
        # Run the outputs behind the net of two ebufn_2 with the idle
        # driver's A (the inverse of a) at each level, because that level
        # moves the net's load and no static figure can follow it
        vary=()
        if [ "$top" = calc_own ] && { [ "$output" = y_shared ] || [ "$output" = y_load ]; }; then
            vary=(--vary a)
        fi
        for edge in rise fall; do
            check "${top}_${output}_${edge}" "$netlist" --to "$output" --edge "$edge" "${vary[@]}" --activity "$calcdir/$top.vcd" --years "$years"
        done
    done
done

# The worst paths through the net of two ebufn_2, at each level of the idle driver's A
for output in y_shared y_load; do
    for edge in rise fall; do
        check "calc_own_${output}_${edge}_through_shared" "$calcdir/calc_own.v" --to "$output" --edge "$edge" --through shared --vary a \
            --activity "$calcdir/calc_own.vcd" --years "$years"
    done
done

# Every listed path must be one that ran
while read -r key _; do
    name=${key#path:ageing:}
    printf '%s\n' "${ran[@]}" | grep -qxF "$name" || fail "$pending lists $key, which is no path of this stage"
done < <(awk '$1 ~ /^path:/ { print $1 }' "$pending")

echo
echo "path: calc against ngspice (path delay error fresh and aged, largest per-arc ageing difference)"
printf '  %s\n' "${summary[@]}"
if [ $failed -ne 0 ]; then
    echo "path: $failed of $checked paths failed"
    exit 1
fi
echo "path: all $checked paths agree with ngspice within 10%, and every arc's ageing within 1 ps (of the band over the idle driver's A where it is varied) except on the $listed listed in $pending"
