#!/usr/bin/env bash
# Tests of the mapping check, the simulation check and the pending gate
set -uo pipefail

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0 failed=0

# expect pass|fail NAME COMMAND ...: the command must end as stated
expect() {
    local wanted=$1 name=$2 output status
    shift 2
    output=$("$@" 2>&1)
    status=$?
    if { [ "$wanted" = pass ] && [ $status -eq 0 ]; } || { [ "$wanted" = fail ] && [ $status -ne 0 ]; }; then
        echo "ok     $name"
        passed=$((passed + 1))
    else
        echo "WRONG  $name: expected $wanted, exit $status"
        printf '%s\n' "$output" | sed 's/^/       /'
        failed=$((failed + 1))
    fi
}

# expect_text TEXT NAME COMMAND ...: the command must fail and print TEXT
expect_text() {
    local text=$1 name=$2 output status
    shift 2
    output=$("$@" 2>&1)
    status=$?
    if [ $status -ne 0 ] && grep -qF -- "$text" <<<"$output"; then
        echo "ok     $name"
        passed=$((passed + 1))
    else
        echo "WRONG  $name: expected a failure that prints '$text', exit $status"
        printf '%s\n' "$output" | sed 's/^/       /'
        failed=$((failed + 1))
    fi
}

cases=tests/cases
map=scripts/map_check.sh

echo "mapping check"
expect pass "c17 maps onto inverter, buffer and NAND2" \
    $map $cases/map_gates.lib tests/fixtures/c17.v c17 "$work/c17.v"
expect fail "a flip-flop does not map onto a library without one" \
    $map $cases/map_gates.lib $cases/map_flop.v map_flop "$work/flop.v"
expect_text "Assertion failed" "a black box of the design is no library cell" \
    $map $cases/map_gates.lib $cases/map_spare.v map_spare "$work/spare.v"
expect_text "jostle_placed" "ABC may not place a domino cell" \
    $map $cases/map_gates_domino.lib $cases/map_enable_or4.v map_enable_or4 "$work/or4.v"
expect pass "dont_use keeps the domino cell out" \
    $map $cases/map_gates_dont_use.lib $cases/map_enable_or4.v map_enable_or4 "$work/or4.v"
expect pass "a domino cell placed by the source stays" \
    $map $cases/map_gates_domino.lib $cases/map_placed_or4.v map_placed_or4 "$work/placed.v"
expect_text "missing" "a missing library fails" \
    $map $cases/map_absent.lib tests/fixtures/c17.v c17 "$work/c17.v"
expect fail "a missing design fails" \
    $map $cases/map_gates.lib $cases/map_absent.v c17 "$work/c17.v"
printf 'library (cut) {\n  cell (gate_inv) {\n' >"$work/cut.lib"
expect_text "Syntax error" "a truncated library fails" \
    $map "$work/cut.lib" tests/fixtures/c17.v c17 "$work/c17.v"
printf 'library (none) {\n}\n' >"$work/none.lib"
expect_text "Assertion failed" "a library without cells fails" \
    $map "$work/none.lib" tests/fixtures/c17.v c17 "$work/c17.v"
expect fail "a wrong top module fails" \
    $map $cases/map_gates.lib tests/fixtures/c17.v c18 "$work/c17.v"

echo "simulation check"
sim=scripts/sim_check.sh
models=$cases/verilog
$map $cases/map_gates.lib tests/fixtures/c17.v c17 "$work/sim/c17.v" >/dev/null
model_copy() {
    rm -rf "$work/$1"
    cp -r $models "$work/$1"
}
expect pass "mapped c17 agrees with its RTL on every ordered pair of vectors" \
    $sim "$work/sim/c17.v" tests/fixtures/c17.v c17 $models
expect pass "a step just longer than the slowest settling passes" \
    $sim "$work/sim/c17.v" tests/fixtures/c17.v c17 $models 0.146
expect_text "differ" "a step just shorter than the slowest settling fails" \
    $sim "$work/sim/c17.v" tests/fixtures/c17.v c17 $models 0.144
model_copy slow
sed -i 's/= (0.0500, 0.0400);/= (1.2000, 1.1000);/' "$work/slow/gate_nand2.v"
expect_text "differ" "a specify delay larger than the vector step fails" \
    $sim "$work/sim/c17.v" tests/fixtures/c17.v c17 "$work/slow" 1
model_copy wrong
sed -i 's/assign Y = ~(A & B);/assign Y = ~(A | B);/' "$work/wrong/gate_nand2.v"
expect_text "MISMATCH" "a model with a wrong function fails" \
    $sim "$work/sim/c17.v" tests/fixtures/c17.v c17 "$work/wrong"
model_copy absent
rm "$work/absent/gate_nand2.v"
expect_text "no Verilog model" "a missing model fails" \
    $sim "$work/sim/c17.v" tests/fixtures/c17.v c17 "$work/absent"
expect_text "is missing" "a missing model folder fails" \
    $sim "$work/sim/c17.v" tests/fixtures/c17.v c17 "$work/nowhere"
model_copy garbled
sed -i 's/endmodule//' "$work/garbled/gate_nand2.v"
expect_text "cannot compile" "a model that does not compile fails" \
    $sim "$work/sim/c17.v" tests/fixtures/c17.v c17 "$work/garbled"
model_copy silent
sed -i 's/^endmodule/    initial #50 $finish;\nendmodule/' "$work/silent/gate_nand2.v"
expect_text "no single verdict" "a bench that prints no verdict fails" \
    $sim "$work/sim/c17.v" tests/fixtures/c17.v c17 "$work/silent"
expect_text "is missing" "a missing mapped netlist fails" \
    $sim "$work/sim/absent.v" tests/fixtures/c17.v c17 $models
expect_text "exactly once" "an RTL without the top module fails" \
    $sim "$work/sim/c17.v" $cases/map_flop.v c17 $models
expect_text "not a positive number" "a garbled step fails" \
    $sim "$work/sim/c17.v" tests/fixtures/c17.v c17 $models 1ns

echo "listed mapping misses"
cp $cases/map_gates.lib "$work/good.lib"
cp -r $models "$work/verilog"
cp "$work/none.lib" "$work/bad.lib"
printf '# no rows\n' >"$work/empty.pending"
printf 'map:%s  it holds no cell at all\n' "$work/bad.lib" >"$work/bad.pending"
printf 'map:%s  it holds no cell at all\n' "$work/good.lib" >"$work/good.pending"
printf 'map:%s  it holds no cell at all\n' "$work/gone.lib" >"$work/gone.pending"
expect pass "every library maps" \
    env PENDING="$work/empty.pending" scripts/map_libraries.sh tests/fixtures/c17.v c17 "$work/map" "$work/good.lib"
expect fail "an unlisted miss fails" \
    env PENDING="$work/empty.pending" scripts/map_libraries.sh tests/fixtures/c17.v c17 "$work/map" "$work/good.lib" "$work/bad.lib"
expect pass "a listed miss is printed and passes" \
    env PENDING="$work/bad.pending" scripts/map_libraries.sh tests/fixtures/c17.v c17 "$work/map" "$work/good.lib" "$work/bad.lib"
expect_text "remove the row" "a row under which nothing fails is refused" \
    env PENDING="$work/good.pending" scripts/map_libraries.sh tests/fixtures/c17.v c17 "$work/map" "$work/good.lib"
expect fail "a missing library fails even when listed" \
    env PENDING="$work/gone.pending" scripts/map_libraries.sh tests/fixtures/c17.v c17 "$work/map" "$work/gone.lib"
expect fail "a missing pending list fails" \
    env PENDING="$work/absent.pending" scripts/map_libraries.sh tests/fixtures/c17.v c17 "$work/map" "$work/good.lib"
mkdir -p "$work/bare"
cp $cases/map_gates.lib "$work/bare/good.lib"
expect_text "sim FAIL" "a library without its Verilog models fails" \
    env PENDING="$work/empty.pending" scripts/map_libraries.sh tests/fixtures/c17.v c17 "$work/map" "$work/bare/good.lib"
mkdir -p "$work/slowlib"
cp $cases/map_gates.lib "$work/slowlib/good.lib"
cp -r "$work/slow" "$work/slowlib/verilog"
expect_text "differ" "a library whose models are too slow for the step fails" \
    env PENDING="$work/empty.pending" scripts/map_libraries.sh tests/fixtures/c17.v c17 "$work/map" "$work/slowlib/good.lib"

echo "pending gate"
gate() {
    printf '%s\n' "$1" >"$work/rows"
    scripts/pending_gate.sh "$work/rows"
}
expect pass "a cell left out and a plan row" \
    gate $'# comment\njostle:liberty:sky130_fd_sc_hd__o21ai_2/*/present  the cell is not characterised yet\n\nplan:polynomial  the fit is not written yet'
expect pass "energy of one cell" \
    gate 'jostle:arcs:sky130_fd_sc_hd__nand3_1/tt/energy/A  internal energy is not characterised yet'
expect pass "a constraint of one cell" \
    gate 'jostle:arcs:domino_or4/tt/setup/IN0/rise  the setup bench is not written yet'
expect fail "a delay item" \
    gate 'jostle:arcs:sky130_fd_sc_hd__nand3_1/tt/delay/A->Y/rise  it misses by 6 percent'
expect fail "a slew item" \
    gate 'jostle:arcs:sky130_fd_sc_hd__nand3_1/tt/slew/A->Y/fall  it misses by 6 percent'
expect fail "every item of one cell" \
    gate 'jostle:arcs:sky130_fd_sc_hd__nand3_1/*  the cell misses by 6 percent'
expect fail "the whole arcs check" \
    gate 'jostle:arcs  the cells miss by 6 percent'
expect fail "the kit reference" \
    gate 'jostle:reference:tt  the median is 30 percent'
expect fail "a project accuracy row" \
    gate 'accuracy:unseen  the polynomial misses by 7 percent'
expect fail "an accuracy row after good rows" \
    gate $'plan:polynomial  the fit is not written yet\njostle:arcs:*/tt/delay/*  they miss by 6 percent'
expect pass "a tool row on the delay of one cell" \
    gate 'jostle:arcs:sky130_fd_sc_hd__ebufn_2/*/delay/A-Z/*  tool: signoff loads the output with the index value'
expect fail "a tool row on every cell" \
    gate 'jostle:arcs:*/tt/delay/*  tool: signoff loads the output with the index value'
expect fail "a tool row on every figure of one cell" \
    gate 'jostle:arcs:sky130_fd_sc_hd__ebufn_2/*  tool: signoff loads the output with the index value'
expect fail "a tool row on the kit reference" \
    gate 'jostle:reference:tt  tool: the kit tables count the pin twice'
expect fail "a tool row without its mark" \
    gate 'jostle:arcs:sky130_fd_sc_hd__ebufn_2/*/delay/A-Z/*  signoff loads the output with the index value'
expect pass "a reason of three words" \
    gate 'plan:polynomial  not written yet'
expect fail "a reason of two words" \
    gate 'plan:polynomial  not written'
expect fail "a key without a check" \
    gate 'polynomial  the fit is not written yet'
expect fail "a missing list" \
    scripts/pending_gate.sh "$work/absent"

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
