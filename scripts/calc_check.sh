#!/usr/bin/env bash
# calc against OpenSTA at every shift, then aged by each design's testbench and read back from its SDF
set -uo pipefail

if [ $# -ne 1 ]; then
    echo "usage: scripts/calc_check.sh OUTDIR" >&2
    exit 2
fi
outdir=$1
jostle=${JOSTLE:-${CARGO_TARGET_DIR:-target}/release/jostle}
sta=${STA:-sta}
limit=${STA_TIMEOUT:-120}
shifts="0 20 50 80"
years=3
failed=0

fail() {
    echo "calc FAIL $*"
    failed=$((failed + 1))
}

# Check the tools first
for tool in "$sta" yosys iverilog vvp timeout; do
    command -v "$tool" >/dev/null || { echo "calc FAIL: $tool is not found"; exit 1; }
done
[ -x "$jostle" ] || { echo "calc FAIL: $jostle is not built"; exit 1; }
for mv in $shifts; do
    [ -f "lib/jostle_tt_dv${mv}mV.lib" ] || { echo "calc FAIL: lib/jostle_tt_dv${mv}mV.lib is missing"; exit 1; }
done
mkdir -p "$outdir"

# Each design: its source, top module and testbench
while read -r source top testbench; do
    mapped=$outdir/$top.v
    echo "calc: $top from $source"
    if ! scripts/map_check.sh lib/jostle_tt_dv0mV.lib "$source" "$top" "$mapped"; then
        fail "$top: mapping failed"
        continue
    fi

    # Compare with OpenSTA's own delay calculation at every shift
    for mv in $shifts; do
        shift_volts=$(awk -v mv="$mv" 'BEGIN { printf "%.3f", mv / 1000 }')
        report=$outdir/${top}_dv${mv}mV.sta
        if ! JOSTLE_LIBERTY=lib/jostle_tt_dv${mv}mV.lib JOSTLE_NETLIST=$mapped JOSTLE_TOP=$top JOSTLE_PORT_LOAD=0.005 JOSTLE_INPUT_SLEW=0.02 \
            timeout "$limit" "$sta" -no_init -no_splash -exit sta/calc_paths.tcl >"$report" 2>&1; then
            fail "$top at $mv mV: OpenSTA stopped or timed out (log $report)"
            continue
        fi
        figures=$outdir/${top}_dv${mv}mV.arcs
        if ! "$jostle" calc "$mapped" --shift "$shift_volts" --reports "$outdir/shift_${mv}mV" --arcs "$figures" >/dev/null; then
            fail "$top at $mv mV: calc stopped"
            continue
        fi
        if "$jostle" sta-check "$figures" "$report"; then
            echo "calc PASS $top at $mv mV agrees with OpenSTA"
        else
            fail "$top at $mv mV: calc and OpenSTA differ"
        fi
    done

    # Age the design by its testbench's activity, and write its SDF
    vcd=$outdir/$top.vcd
    if ! scripts/calc_vcd.sh "$mapped" "$testbench" lib/verilog "$vcd"; then
        fail "$top: the testbench did not write a VCD"
        continue
    fi
    aged=$outdir/aged
    figures=$aged/$top.arcs
    sdf=$aged/$top.sdf
    if "$jostle" calc "$mapped" --activity "$vcd" --years "$years" --reports "$aged" --arcs "$figures" --sdf "$sdf"; then
        echo "calc PASS $top aged by $testbench over $years years"
    else
        fail "$top: calc stopped on the activity of $testbench"
        continue
    fi

    # Read the SDF back into OpenSTA over the fresh library
    report=$aged/${top}_sdf.sta
    if ! JOSTLE_LIBERTY=lib/jostle_tt_dv0mV.lib JOSTLE_NETLIST=$mapped JOSTLE_TOP=$top JOSTLE_SDF=$sdf JOSTLE_PORT_LOAD=0.005 JOSTLE_INPUT_SLEW=0.02 \
        timeout "$limit" "$sta" -no_init -no_splash -exit sta/calc_sdf.tcl >"$report" 2>&1; then
        fail "$top: OpenSTA stopped or timed out on the SDF (log $report)"
        continue
    fi
    if "$jostle" sta-check --sdf "$figures" "$report"; then
        echo "calc PASS $top aged reads back from its SDF"
    else
        fail "$top: OpenSTA's timing with the SDF differs from calc or is incomplete"
    fi
done <<EOF_DESIGNS
tests/fixtures/c17.v c17 tests/cases/calc_c17_tb.v
tests/cases/calc_own.v calc_own tests/cases/calc_own_tb.v
EOF_DESIGNS

if [ $failed -ne 0 ]; then
    echo "calc: $failed failures"
    exit 1
fi
echo "calc: every design agrees with OpenSTA at $(echo $shifts | wc -w) shifts, ages by its testbench and reads back from its SDF"
