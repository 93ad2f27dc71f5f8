#!/usr/bin/env bash
# Load of the shared three-state net in OpenSTA
set -uo pipefail

if [ $# -ne 2 ]; then
    echo "usage: scripts/three_state_check.sh LIBERTY MAPPED" >&2
    exit 2
fi
liberty=$1 mapped=$2
sta=${STA:-sta}
limit=${STA_TIMEOUT:-120}
port_load=0.0005
log=${mapped%.v}.sta.log
what="map_three_state on $liberty"

fail() {
    echo "sta FAIL $what: $*"
    exit 1
}

# Check the tools and inputs first
command -v "$sta" >/dev/null || fail "OpenSTA ($sta) is not found"
command -v gawk >/dev/null || fail "gawk is not found"
for file in "$liberty" "$mapped" sta/three_state_net.tcl; do
    [ -f "$file" ] || fail "$file is missing"
done

# Read the capacitance of every library pin: cell, pin, capacitance, rise, fall,
# and the unit
# Quoted strings are blanked before the split, so that a brace or semicolon in
# a string cannot end a group. A missing attribute is printed as -.
pins=$(gawk '
    BEGIN { RS = "^$" }
    {
        text = $0
        gsub(/\/\*([^*]|\*+[^*\/])*\*+\//, " ", text)
        gsub(/\\\n/, " ", text)
        count = split(text, pieces, /"[^"]*"/, quoted)
        text = pieces[1]
        for (i = 1; i < count; i++) {
            string = quoted[i]
            gsub(/[{};]/, " ", string)
            text = text string pieces[i + 1]
        }
        count = split(text, parts, /[{};]/, ends)
        depth = 0
        for (i = 1; i <= count; i++) {
            part = parts[i]
            gsub(/["[:space:]]+/, " ", part)
            sub(/^ /, "", part)
            sub(/ $/, "", part)
            if (ends[i] == "{") {
                depth++
                kind[depth] = part
                sub(/ *\(.*/, "", kind[depth])
                names[depth] = part
                sub(/^[^(]*\( */, "", names[depth])
                sub(/ *\).*$/, "", names[depth])
                if (kind[depth] == "pin" && depth >= 2 && kind[depth - 1] == "cell") {
                    listed = split(names[depth], group, / *, */)
                    for (j = 1; j <= listed; j++) {
                        order[++total] = names[depth - 1] SUBSEP group[j]
                    }
                }
            } else if (ends[i] == ";" && depth == 1 && match(part, /^capacitive_load_unit *\( *([0-9.]+) *, *([A-Za-z]+) *\)$/, found)) {
                unit = (found[1] + 0 == 1 ? "" : found[1] " ") (tolower(found[2]) == "pf" ? "pF" : tolower(found[2]) == "ff" ? "fF" : found[2])
            } else if (ends[i] == ";" && depth >= 2 && kind[depth] == "pin" && kind[depth - 1] == "cell") {
                if (match(part, /^(capacitance|rise_capacitance|fall_capacitance) *: *([^ ]+)$/, found)) {
                    listed = split(names[depth], group, / *, */)
                    for (j = 1; j <= listed; j++)
                        value[names[depth - 1] SUBSEP group[j], found[1]] = found[2]
                }
            } else if (ends[i] == "}") {
                depth--
            }
        }
        if (depth != 0)
            printf "unbalanced braces, depth %d at the end\n", depth
        if (unit != "")
            printf "capacitive_load_unit %s\n", unit
        for (k = 1; k <= total; k++) {
            key = order[k]
            split(key, cellpin, SUBSEP)
            printf "%s %s %s %s %s\n", cellpin[1], cellpin[2], \
                (key SUBSEP "capacitance") in value ? value[key, "capacitance"] : "-", \
                (key SUBSEP "rise_capacitance") in value ? value[key, "rise_capacitance"] : "-", \
                (key SUBSEP "fall_capacitance") in value ? value[key, "fall_capacitance"] : "-"
        }
    }
' "$liberty") || fail "gawk cannot read the library"
[ -n "$pins" ] || fail "no pin of a cell is found in the library"
if grep -q '^unbalanced' <<<"$pins"; then
    fail "the library has $(grep -m1 '^unbalanced' <<<"$pins")"
fi
zcap=$(awk '$1 == "sky130_fd_sc_hd__ebufn_2" && $2 == "Z" {print $3}' <<<"$pins")
[ -n "$zcap" ] || fail "the library has no sky130_fd_sc_hd__ebufn_2 with pin Z"
[ "$zcap" != - ] || fail "pin Z of sky130_fd_sc_hd__ebufn_2 has no capacitance in the library"

# Run OpenSTA and refuse any warning or error
echo "sta: timing $mapped with $liberty"
mkdir -p "$(dirname "$log")"
JOSTLE_LIBERTY=$liberty JOSTLE_NETLIST=$mapped JOSTLE_PORT_LOAD=$port_load \
    timeout "$limit" "$sta" -no_init -no_splash -exit sta/three_state_net.tcl >"$log" 2>&1
status=$?
[ $status -ne 124 ] || fail "OpenSTA timed out after $limit s (log $log)"
if grep -qE '^(Warning|Error)' "$log"; then
    grep -E '^(Warning|Error)' "$log" | head -5 | sed 's/^/    /'
    fail "OpenSTA printed $(grep -cE '^(Warning|Error)' "$log") warnings or errors (log $log)"
fi
[ $status -eq 0 ] || fail "OpenSTA exited with $status (log $log)"
grep -q '^Startpoint: ' "$log" || fail "report_checks printed no path (log $log)"

# Compare the pin load of the net with the library
verdict=$(gawk -v port_load="$port_load" '
    function bad(message) { print "FAIL " message; failed = 1; exit }
    function least(first, second) { return first < second ? first : second }
    function greatest(first, second) { return first < second ? second : first }
    function range(from, to,   text) {
        text = plain(from)
        if (plain(to) != text) text = text "-" plain(to)
        return text unit
    }
    function plain(value,   text) {
        text = sprintf("%." digits "f", value)
        return text ~ /^-0\.0*$/ ? substr(text, 2) : text
    }
    function number(text) { return text ~ /^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ }
    function pin_cap(cell, pin, edge,   key) {
        key = cell SUBSEP pin
        if (!(key in capacitance)) bad("the library has no pin " pin " of cell " cell)
        if (capacitance[key] == "-" && rising[key] == "-" && falling[key] == "-")
            bad("pin " pin " of " cell " has no capacitance in the library")
        if (edge == "rise" && rising[key] != "-") return rising[key]
        if (edge == "fall" && falling[key] != "-") return falling[key]
        if (capacitance[key] == "-") bad("pin " pin " of " cell " lacks a " edge " capacitance in the library")
        return capacitance[key]
    }
    function add(cell, pin, is_z) {
        for (e = 1; e <= 2; e++) {
            edge = e == 1 ? "rise" : "fall"
            value = pin_cap(cell, pin, edge)
            if (!number(value)) bad("pin " pin " of " cell " has capacitance \"" value "\" in the library")
            sum[edge] += value
            if (is_z) zsum[edge] += value
        }
    }
    FNR == NR && $1 == "capacitive_load_unit" {
        $1 = ""
        unit = $0
        next
    }
    FNR == NR {
        capacitance[$1 SUBSEP $2] = $3
        rising[$1 SUBSEP $2] = $4
        falling[$1 SUBSEP $2] = $5
        next
    }
    /^Net / && !net { net = $2; section = "head"; next }
    !net { next }
    section == "head" && /^ Pin capacitance: / { printed = $3; next }
    section == "head" && /^ Number of drivers: / { drivers = $4; next }
    section == "head" && /^ Number of loads: / { loads = $4; next }
    section == "head" && /^ Number of pins: / { listed_pins = $4; next }
    section == "head" && /^$/ { section = "between"; next }
    /^Driver pins$/ { section = "drivers"; next }
    /^Load pins$/ { section = "loads"; next }
    section == "drivers" && /^ / {
        if ($2 != "tristate" || $3 != "(sky130_fd_sc_hd__ebufn_2)" || $1 !~ /\/Z$/)
            bad("driver pin line \"" $0 "\" is no Z pin of an ebufn_2")
        if ($1 in seen) bad("pin " $1 " is listed twice")
        seen[$1] = 1
        z_pins++
        add("sky130_fd_sc_hd__ebufn_2", "Z", 1)
        next
    }
    section == "loads" && /^ / {
        if ($2 == "output" && $3 == "port") {
            ports++
            sum["rise"] += port_load
            sum["fall"] += port_load
        } else if ($2 == "input" && $3 ~ /^\(.+\)$/ && $1 ~ /\//) {
            cell = substr($3, 2, length($3) - 2)
            pin = $1
            sub(/.*\//, "", pin)
            if ($1 in seen) bad("pin " $1 " is listed twice")
            seen[$1] = 1
            cells++
            add(cell, pin, 0)
        } else {
            bad("load pin line \"" $0 "\" cannot be parsed")
        }
        next
    }
    (section == "drivers" || section == "loads") && /^$/ { section = section == "loads" ? "done" : "between"; next }
    section == "done" { exit }
    END {
        if (failed) exit
        if (!net) bad("report_net printed no Net section")
        if (printed == "") bad("report_net printed no pin capacitance")
        if (z_pins == 0 && ports + cells == 0) bad("report_net printed no driver or load pins")
        if (z_pins != 2) bad("net " net " has " z_pins + 0 " driver pins, not the Z pins of two ebufn_2")
        if (ports < 1 || cells < 1) bad("net " net " must reach an output port and a cell input, found " ports + 0 " ports and " cells + 0 " cell inputs")
        if (drivers != z_pins || loads != ports + cells || listed_pins != z_pins + ports + cells)
            bad("net " net " lists " z_pins " drivers and " ports + cells " loads, but its counts are \"" drivers "\", \"" loads "\" and \"" listed_pins "\" pins")

        # Take the printed range and the allowance of its last digit
        if (!match(printed, /^([0-9]+\.([0-9]+))(-([0-9]+\.([0-9]+)))?$/, part))
            bad("pin capacitance \"" printed "\" of net " net " cannot be parsed")
        low = part[1] + 0
        high = part[3] == "" ? low : part[4] + 0
        digits = length(part[2])
        allowance = 0.5 * 10 ^ -digits * (1 + 1e-9)

        # Check the Z pins first, then the whole sum
        want_low = least(sum["rise"], sum["fall"])
        want_high = greatest(sum["rise"], sum["fall"])
        z_low = least(zsum["rise"], zsum["fall"])
        loads_low = least(sum["rise"] - zsum["rise"], sum["fall"] - zsum["fall"])
        shown = range(low, high)
        above = low - loads_low
        if (above < z_low - allowance)
            bad(sprintf("net %s has %s of pin capacitance, %s above its load pins, less than the %s of the two ebufn_2 Z pins%s", net, shown, range(above, above), range(z_low, z_low), above < allowance && above > -allowance ? ", so the Z pins are left out" : ""))
        if (low - want_low > allowance || want_low - low > allowance || high - want_high > allowance || want_high - high > allowance)
            bad(sprintf("net %s has %s of pin capacitance, but its %d pins sum to %s in the library, beyond the rounding allowance of %." (digits + 1) "f%s", net, shown, z_pins + ports + cells, range(want_low, want_high), allowance, unit))
        printf "PASS net %s has %s of pin capacitance, the library sum of its %d pins, %s of it on the two ebufn_2 Z pins\n", net, shown, z_pins + ports + cells, range(z_low, z_low)
    }
' <(echo "$pins") "$log")
case $verdict in
    PASS*) echo "sta PASS $what: ${verdict#PASS }" ;;
    FAIL*) fail "${verdict#FAIL } (log $log)" ;;
    *) fail "the report comparison gave no verdict (log $log)" ;;
esac
