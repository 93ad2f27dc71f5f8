#!/usr/bin/env bash
# Tests of the mapping, simulation, three-state net, activity dump, benchmark, calc and pending checks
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
expect pass "two ebufn_2 placed by the source keep their shared net" \
    $map $cases/map_three_state.lib $cases/map_three_state.v map_three_state "$work/three.v"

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
sed 's/\.TE_B(en_b)/.TE_B(en)/' $cases/map_three_state.v >"$work/float.v"
$map $cases/map_three_state.lib "$work/float.v" map_three_state "$work/sim/float.v" >/dev/null
expect_text "x or z" "a shared net that no buffer drives fails even where the RTL agrees" \
    $sim "$work/sim/float.v" "$work/float.v" map_three_state $models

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

echo "three-state net check"
check=scripts/three_state_check.sh
library=$cases/map_three_state.lib
netlist=$work/three/map_three_state.v
expect pass "the shared net and its two ebufn_2 map onto the test library and simulate" \
    env PENDING="$work/empty.pending" scripts/map_libraries.sh $cases/map_three_state.v map_three_state "$work/three_map" $library
$map $library $cases/map_three_state.v map_three_state "$netlist" >/dev/null
expect pass "the net load holds both Z pins and every load pin" \
    $check $library "$netlist"
cp "${netlist%.v}.sta.log" "$work/report.txt"

# Swap the rise and fall capacitance of the NAND2 load
sed 's/rise_capacitance : 0.0024; fall_capacitance : 0.0022;/rise_capacitance : 0.0022; fall_capacitance : 0.0024;/' $library >"$work/swapped.lib"
expect pass "a load pin with the larger fall capacitance passes" \
    $check "$work/swapped.lib" "$netlist"

# Replay the saved report against edited libraries and reports
mkdir -p "$work/fake"
printf '%s\n' '#!/usr/bin/env bash' 'sleep "${FAKE_STA_SLEEP:-0}"' 'cat "$FAKE_STA_REPORT"' 'exit "${FAKE_STA_STATUS:-0}"' >"$work/fake/sta"
chmod +x "$work/fake/sta"
replay() {
    local report=$1
    shift
    env STA="$work/fake/sta" FAKE_STA_REPORT="$report" "$@"
}
edited() {
    sed "$2" $library >"$work/$1.lib"
}
expect pass "the saved report passes on its own library" \
    replay "$work/report.txt" $check $library "$netlist"

# Give each Z pin 0.2 aF or 0.3 aF more, against 0.5 aF of rounding on the sum
edited z_inside 's/capacitance : 0.0026;/capacitance : 0.0026002;/'
expect pass "a library sum just inside the rounding allowance passes" \
    replay "$work/report.txt" $check "$work/z_inside.lib" "$netlist"
edited z_past 's/capacitance : 0.0026;/capacitance : 0.0026003;/'
expect_text "less than the 0.005201 pF of the two ebufn_2 Z pins" "a report short of the Z pins by just more than the rounding allowance fails" \
    replay "$work/report.txt" $check "$work/z_past.lib" "$netlist"
sed 's/^ Pin capacitance: .*/ Pin capacitance: 0.002700-0.002900/' "$work/report.txt" >"$work/no_z.txt"
expect_text "Z pins are left out" "a net load without the Z pins fails" \
    replay "$work/no_z.txt" $check $library "$netlist"

# Move one end of the NAND2 load by 0.4 aF or 0.6 aF, up on the rise and down on the fall
edited rise_inside 's/rise_capacitance : 0.0024;/rise_capacitance : 0.0024004;/'
expect pass "an upper end just inside the rounding allowance passes" \
    replay "$work/report.txt" $check "$work/rise_inside.lib" "$netlist"
edited rise_past 's/rise_capacitance : 0.0024;/rise_capacitance : 0.0024006;/'
expect_text "beyond the rounding allowance" "a report whose upper end is short by just more than the allowance fails" \
    replay "$work/report.txt" $check "$work/rise_past.lib" "$netlist"
edited fall_inside 's/fall_capacitance : 0.0022;/fall_capacitance : 0.0021996;/'
expect pass "a lower end just inside the rounding allowance passes" \
    replay "$work/report.txt" $check "$work/fall_inside.lib" "$netlist"
edited fall_past 's/fall_capacitance : 0.0022;/fall_capacitance : 0.0021994;/'
expect_text "beyond the rounding allowance" "a report whose lower end is over by just more than the allowance fails" \
    replay "$work/report.txt" $check "$work/fall_past.lib" "$netlist"
sed '/^ u_second\/Z /d; s/^ Number of drivers: 2/ Number of drivers: 1/; s/^ Number of pins: 4/ Number of pins: 3/' "$work/report.txt" >"$work/one_driver.txt"
expect_text "1 driver pins" "a net with one ebufn_2 driver fails" \
    replay "$work/one_driver.txt" $check $library "$netlist"
sed 's/^ u_first\/Z / u_second\/Z /' "$work/report.txt" >"$work/twice.txt"
expect_text "listed twice" "one ebufn_2 listed twice fails" \
    replay "$work/twice.txt" $check $library "$netlist"

# Break the report
sed '/^Net /,/^Load pins/d' "$work/report.txt" >"$work/no_net.txt"
expect_text "no Net section" "a report without report_net fails" \
    replay "$work/no_net.txt" $check $library "$netlist"
sed '/^ Pin capacitance: /d' "$work/report.txt" >"$work/no_pin_cap.txt"
expect_text "no pin capacitance" "a report_net without its pin capacitance fails" \
    replay "$work/no_pin_cap.txt" $check $library "$netlist"
sed 's/^ Pin capacitance: 0\.0079/ Pin capacitance: 0.OO79/' "$work/report.txt" >"$work/garbled.txt"
expect_text "cannot be parsed" "a garbled pin capacitance fails" \
    replay "$work/garbled.txt" $check $library "$netlist"
sed 's/^ y output port pin/ y output wire pin/' "$work/report.txt" >"$work/odd_load.txt"
expect_text "cannot be parsed" "a load pin line that cannot be parsed fails" \
    replay "$work/odd_load.txt" $check $library "$netlist"
{ echo 'Warning 1210: map_three_state.lib line 118, missing rise_transition.'; cat "$work/report.txt"; } >"$work/warned.txt"
expect_text "warnings or errors" "an OpenSTA warning fails" \
    replay "$work/warned.txt" $check $library "$netlist"
expect_text "exited with 1" "an OpenSTA exit status fails" \
    env FAKE_STA_STATUS=1 STA="$work/fake/sta" FAKE_STA_REPORT="$work/report.txt" $check $library "$netlist"
expect_text "timed out" "an OpenSTA run that does not end fails" \
    env FAKE_STA_SLEEP=5 STA_TIMEOUT=1 STA="$work/fake/sta" FAKE_STA_REPORT="$work/report.txt" $check $library "$netlist"

# Break the inputs
edited no_transition '/rise_transition (slew_load) { values ("0.010, 0.010", "0.010, 0.010"); }/d'
expect_text "warnings or errors" "a disable arc without transition tables fails on the OpenSTA warning" \
    $check "$work/no_transition.lib" "$netlist"
edited no_z_cap 's/ *capacitance : 0.0026;//'
expect_text "pin Z of sky130_fd_sc_hd__ebufn_2 has no capacitance" "a library whose Z has no capacitance fails" \
    $check "$work/no_z_cap.lib" "$netlist"
expect_text "no sky130_fd_sc_hd__ebufn_2" "a library without ebufn_2 fails" \
    $check $cases/map_gates.lib "$netlist"
expect_text "is missing" "a missing library fails" \
    $check $cases/map_absent.lib "$netlist"
expect_text "is missing" "a missing netlist fails" \
    $check $library "$work/three/absent.v"
awk '/u_second/ { second = 1 } second && /\.Z\(shared\)/ { sub(/shared/, "apart"); second = 0 } { print }' "$netlist" >"$work/three/apart.v"
expect_text "drives apart" "two ebufn_2 on separate nets fail" \
    $check $library "$work/three/apart.v"
expect_text "is not found" "a missing OpenSTA fails" \
    env STA="$work/absent/sta" $check $library "$netlist"
expect_text "unbalanced braces" "a truncated library fails" \
    $check "$work/cut.lib" "$netlist"

echo "activity dump"
dump=scripts/calc_vcd.sh
bench=$cases/calc_c17_tb.v
mkdir -p "$work/dump"
expect pass "mapped c17 and its testbench write a VCD" \
    $dump "$work/sim/c17.v" $bench $models "$work/dump/c17.vcd"
$map lib/jostle_tt_dv0mV.lib $cases/calc_own.v calc_own "$work/dump/calc_own.v" >/dev/null
expect pass "mapped calc_own with its enable buffers and domino OR4 writes a VCD" \
    $dump "$work/dump/calc_own.v" $cases/calc_own_tb.v lib/verilog "$work/dump/calc_own.vcd"
expect_text "is missing" "a missing mapped netlist fails" \
    $dump "$work/dump/absent.v" $bench $models "$work/dump/c17.vcd"
expect_text "is missing" "a missing testbench fails" \
    $dump "$work/sim/c17.v" $cases/absent_tb.v $models "$work/dump/c17.vcd"
expect_text "is missing" "a missing model folder fails" \
    $dump "$work/sim/c17.v" $bench "$work/nowhere" "$work/dump/c17.vcd"
expect_text "no Verilog model" "a missing model fails" \
    $dump "$work/sim/c17.v" $bench "$work/absent" "$work/dump/c17.vcd"
expect_text "cannot compile" "a model that does not compile fails" \
    $dump "$work/sim/c17.v" $bench "$work/garbled" "$work/dump/c17.vcd"
{ cat $bench; echo 'module spare; endmodule'; } >"$work/dump/two_tb.v"
expect_text "exactly one module" "a testbench of two modules fails" \
    $dump "$work/sim/c17.v" "$work/dump/two_tb.v" $models "$work/dump/c17.vcd"
sed 's/#240;/$fatal(1, "stopped");/' $bench >"$work/dump/fatal_tb.v"
expect_text "vvp exited with 1" "a testbench that stops on \$fatal fails" \
    $dump "$work/sim/c17.v" "$work/dump/fatal_tb.v" $models "$work/dump/c17.vcd"
sed 's/\$finish;//' $bench >"$work/dump/endless_tb.v"
expect_text "timed out" "a testbench that never finishes fails" \
    env VVP_TIMEOUT=1 $dump "$work/sim/c17.v" "$work/dump/endless_tb.v" $models "$work/dump/c17.vcd"
expect_text "whole number" "a garbled time limit fails" \
    env VVP_TIMEOUT=1s $dump "$work/sim/c17.v" $bench $models "$work/dump/c17.vcd"
sed 's|\$dumpfile(file);|$dumpfile("'"$work"'/dump/elsewhere.vcd");|' $bench >"$work/dump/elsewhere_tb.v"
expect_text "no VCD was written" "a testbench that dumps to another file fails" \
    $dump "$work/sim/c17.v" "$work/dump/elsewhere_tb.v" $models "$work/dump/c17.vcd"
sed 's/\$dumpvars(0, calc_c17_tb);/$fclose($fopen(file, "w"));/; /\$dumpfile(file);/d' $bench >"$work/dump/empty_tb.v"
expect_text "is empty" "an empty VCD fails" \
    $dump "$work/sim/c17.v" "$work/dump/empty_tb.v" $models "$work/dump/c17.vcd"
mkdir -p "$work/bash_only"
ln -s "$(command -v bash)" "$work/bash_only/bash"
expect_text "iverilog is not found" "a missing iverilog fails" \
    env PATH="$work/bash_only" $dump "$work/sim/c17.v" $bench $models "$work/dump/c17.vcd"

echo "benchmark design"
expect pass "c17 with just its six instances required passes" \
    env BENCH_DESIGN=tests/fixtures/c17.v BENCH_TOP=c17 BENCH_MINIMUM=6 scripts/bench_design.sh "$work/bench"
expect_text "fewer than 7" "c17 with seven instances required fails" \
    env BENCH_DESIGN=tests/fixtures/c17.v BENCH_TOP=c17 BENCH_MINIMUM=7 scripts/bench_design.sh "$work/bench"
expect_text "is missing" "a missing design fails" \
    env BENCH_DESIGN=$cases/absent.v BENCH_TOP=c17 scripts/bench_design.sh "$work/bench"
expect_text "mapping failed" "a wrong top module fails" \
    env BENCH_DESIGN=tests/fixtures/c17.v BENCH_TOP=c18 scripts/bench_design.sh "$work/bench"
expect_text "whole number" "a garbled least count fails" \
    env BENCH_DESIGN=tests/fixtures/c17.v BENCH_TOP=c17 BENCH_MINIMUM=6k scripts/bench_design.sh "$work/bench"
expect_text "yosys is not found" "a missing yosys fails" \
    env PATH="$work/bash_only" scripts/bench_design.sh "$work/bench"

echo "calc against OpenSTA, and its SDF read back"
calc=scripts/calc_check.sh
mkdir -p "$work/sta"

# Stand-ins for OpenSTA: one that moves the first arc delay of every run by
# a given amount (ns), and one that prints nothing
cat >"$work/sta/shifted" <<'EOF_STA'
#!/usr/bin/env bash
sta "$@" | awk -v by="$STA_SHIFT" '!done && /^  [^ ]+ -> [^ ]+ [0-9.]+:[0-9.]+$/ {
    split($4, value, ":"); $4 = value[1] ":" sprintf("%.6f", value[2] + by); $0 = "  " $0; done = 1 } { print }'
EOF_STA
chmod +x "$work/sta/shifted"
expect pass "an arc delay 0.4 ps off stays within 0.5 ps" \
    env STA="$work/sta/shifted" STA_SHIFT=0.0004 $calc "$work/calc_near"
expect_text "differ by more than 0.5 ps" "an arc delay 0.6 ps off fails" \
    env STA="$work/sta/shifted" STA_SHIFT=0.0006 $calc "$work/calc_far"
expect_text "did not reach the script" "an OpenSTA that prints nothing fails" \
    env STA=true $calc "$work/calc_silent"
expect_text "is not found" "a missing OpenSTA fails" \
    env STA=nosuch_sta $calc "$work/calc_none"
expect_text "is not built" "a missing jostle fails" \
    env JOSTLE="$work/nowhere/jostle" $calc "$work/calc_none"

# Stand-ins for OpenSTA on the SDF only: one that moves the first arc delay
# or the first output arrival by a given amount (ns), and one that edits the
# SDF with a sed script before OpenSTA reads it
cat >"$work/sta/sdf_shifted" <<'EOF_STA'
#!/usr/bin/env bash
if [ -z "${JOSTLE_SDF:-}" ]; then
    exec sta "$@"
fi
sta "$@" | awk -v by="$STA_SHIFT" -v what="$STA_WHAT" '
    what == "arc" && !done && /^  [^ ]+ -> [^ ]+ [0-9.]+:[0-9.]+$/ {
        split($4, value, ":"); $4 = value[1] ":" sprintf("%.6f", value[2] + by); $0 = "  " $0; done = 1 }
    what == "output" && !done && / \(output\) / { $4 = sprintf("%.6f", $4 + by); done = 1 }
    { print }'
EOF_STA
cat >"$work/sta/sdf_edited" <<'EOF_STA'
#!/usr/bin/env bash
if [ -z "${JOSTLE_SDF:-}" ]; then
    exec sta "$@"
fi
edited=$(mktemp "${TMPDIR:-/tmp}/edited.XXXXXX.sdf")
sed "$SDF_EDIT" "$JOSTLE_SDF" >"$edited"
JOSTLE_SDF=$edited sta "$@"
status=$?
rm -f "$edited"
exit $status
EOF_STA
chmod +x "$work/sta/sdf_shifted" "$work/sta/sdf_edited"
expect pass "an arc delay through the SDF 0.4 ps off stays within 0.5 ps" \
    env STA="$work/sta/sdf_shifted" STA_WHAT=arc STA_SHIFT=0.0004 $calc "$work/sdf_near"
expect_text "timing with the SDF differs" "an arc delay through the SDF 0.6 ps off fails" \
    env STA="$work/sta/sdf_shifted" STA_WHAT=arc STA_SHIFT=0.0006 $calc "$work/sdf_far"
expect pass "an output arrival through the SDF 0.4 ps early stays within 0.5 ps" \
    env STA="$work/sta/sdf_shifted" STA_WHAT=output STA_SHIFT=-0.0004 $calc "$work/sdf_output_near"
expect_text "timing with the SDF differs" "an output arrival through the SDF 0.6 ps early fails" \
    env STA="$work/sta/sdf_shifted" STA_WHAT=output STA_SHIFT=-0.0006 $calc "$work/sdf_output_far"
expect_text "left unannotated" "an SDF without its first IOPATH fails" \
    env STA="$work/sta/sdf_edited" SDF_EDIT='0,/(IOPATH/{/(IOPATH/d}' $calc "$work/sdf_cut"
expect_text "OpenSTA printed" "an SDF instance that OpenSTA cannot find fails" \
    env STA="$work/sta/sdf_edited" SDF_EDIT='0,/(INSTANCE /s/(INSTANCE [^)]*)/(INSTANCE nosuch)/' $calc "$work/sdf_renamed"
expect_text "OpenSTA stopped or timed out on the SDF" "an empty SDF fails" \
    env STA="$work/sta/sdf_edited" SDF_EDIT='d' $calc "$work/sdf_empty"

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
expect pass "a fitted table left out" \
    gate 'fit:tt:sky130_fd_sc_hd__buf_1/A-X/rise_transition  no set of pieces that hold was found'
expect fail "a fit row over every group" \
    gate 'fit:tt:*/rise_transition  the slews miss by 6 percent'
expect fail "a fit row without a table" \
    gate 'fit:tt:sky130_fd_sc_hd__buf_1/A-X  the slews miss by 6 percent'
expect fail "a bare fit row" \
    gate 'fit:tt  the fit misses by 6 percent'
expect pass "the ageing of one timed path" \
    gate 'path:ageing:calc_own_y_sum_rise  calc ages one arc 2.02 ps more than ngspice'
expect fail "the delay of a timed path" \
    gate 'path:delay:calc_own_y_sum_rise  calc is 11 percent slow'
expect fail "the ageing of every path" \
    gate 'path:ageing:*  calc ages arcs more than ngspice'
expect fail "a bare path row" \
    gate 'path:ageing  calc ages arcs more than ngspice'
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
