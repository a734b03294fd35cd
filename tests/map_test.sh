#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# map_test.sh  Mapping script on the cases of tests/cases/map
# ---------------------------------------------------------------------------
# Writes only to a mktemp folder, removed when every case passes and kept for
# reading when one misses.
set -uo pipefail
cd "$(dirname "$0")/.."

script=$PWD/scripts/map_design.sh
cases=$PWD/tests/cases/map
work=$(mktemp -d "${TMPDIR:-/tmp}/keld_map_test.XXXXXX") || { echo "map_test: no scratch folder" >&2; exit 1; }

# Others may pass through the folder, for the unreadable case run as nobody
chmod 711 "$work"
misses=0
total=0

miss() {
    echo "MISS  $1: $2"
    misses=$((misses + 1))
}

# ---------------------------------------------------------------------------
# Case runners
# ---------------------------------------------------------------------------

# Case name, Liberty, design picked, netlist count that must appear, and a
# design file given in place of the pick
expect_map() {
    local name=$1 liberty=$2 design=$3 count=$4 design_file=${5:-} output status
    total=$((total + 1))
    output=$("$script" "$liberty" "$work/$name" ${design_file:+"$design_file"} 2>&1)
    status=$?
    if [ "$status" -ne 0 ]; then
        miss "$name" "exit status $status: $output"
    elif ! grep -qF "design $design " <<< "$output"; then
        miss "$name" "design $design not picked: $output"
    elif ! grep -qE "(cells |, )$count(,|$)" <<< "$output"; then
        miss "$name" "no count '$count': $output"
    elif [ ! -s "$work/$name/$design.v" ] || [ ! -s "$work/$name/yosys.log" ]; then
        miss "$name" "netlist or log missing under $work/$name"
    else
        echo "pass  $name: $output"
    fi
}

# Case name, message that must appear, then the command, in which OUT stands
# for the case's output folder
expect_failure() {
    local name=$1 message=$2 output status argument
    local -a arguments=()
    shift 2
    for argument in "$@"; do arguments+=("${argument/#OUT/$work/$name}"); done
    total=$((total + 1))
    output=$("${arguments[@]}" 2>&1)
    status=$?
    if [ "$status" -eq 0 ]; then
        miss "$name" "exit status 0: $output"
    elif ! grep -qF -- "$message" <<< "$output"; then
        miss "$name" "message '$message' missing: $output"
    else
        echo "pass  $name: $output"
    fi
}

# ---------------------------------------------------------------------------
# Designs picked
# ---------------------------------------------------------------------------
expect_map five_cells    "$cases/five_cells.lib"    adder4    "fa_1 4"
expect_map five_reversed "$cases/five_reversed.lib" adder4    "fa_1 4"
expect_map no_fa         "$cases/no_fa.lib"         mux_bus   "mux2i_1 12"
expect_map mux_cells     "$cases/mux_cells.lib"     mux_bus   "mux2i_1 12"
expect_map no_mux        "$cases/no_mux.lib"        inv_chain "clkinv_8 8"
expect_map inverter      "$cases/inverter.lib"      inv_chain "clkinv_8 8"
expect_map nor_mux       "$cases/nor_mux.lib"       mux_bus   "mux2i_1 12"

# One inverter only, so the inverted multiplexer is on the $_NMUX_ rule
expect_map inverted_mux  "$cases/nor_mux.lib"       inverted_mux "clkinv_8 1" "$cases/inverted_mux.v"

# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------
expect_failure missing_liberty "Liberty file is missing" \
    "$script" "$cases/absent.lib" OUT
expect_failure folder_as_liberty "Liberty is not a readable file" \
    "$script" "$cases" OUT

# Root reads a file of mode 000, so the case runs as nobody when run as root
cp "$cases/inverter.lib" "$work/unreadable.lib"
chmod 000 "$work/unreadable.lib"
if [ "$(id -u)" -eq 0 ]; then
    expect_failure unreadable_liberty "Liberty is not a readable file" \
        setpriv --reuid=65534 --regid=65534 --clear-groups "$script" "$work/unreadable.lib" OUT
else
    expect_failure unreadable_liberty "Liberty is not a readable file" \
        "$script" "$work/unreadable.lib" OUT
fi

expect_failure garbled_liberty "Syntax error in liberty file" \
    "$script" "$cases/garbled.lib" OUT
expect_failure no_design "build no design" \
    "$script" "$cases/no_inverter.lib" OUT
expect_failure unmapped_gate 'cells outside the Liberty: $_AND_ (1)' \
    "$script" "$cases/inverter.lib" OUT "$cases/and_gate.v"
expect_failure yosys_warning "is used but has no driver" \
    "$script" "$cases/inverter.lib" OUT "$cases/undriven.v"
expect_failure yosys_error "Yosys failed mapping foreign_cell" \
    "$script" "$cases/inverter.lib" OUT "$cases/foreign_cell.v"
expect_failure cell_not_placed "sky130_fd_sc_hd__clkinv_8 is needed but not placed" \
    "$script" "$cases/inverter.lib" OUT "$cases/pass_through.v"

expect_failure empty_liberty "Liberty holds no cell" \
    "$script" "$cases/empty.lib" OUT
expect_failure missing_design "design is not a readable file" \
    "$script" "$cases/inverter.lib" OUT "$cases/absent.v"
touch "$work/plain_file"
expect_failure output_under_file "cannot make the output folder" \
    "$script" "$cases/inverter.lib" "$work/plain_file/out"
expect_failure no_arguments "usage: map_design.sh" \
    "$script"

# ---------------------------------------------------------------------------
# Failures of the tool
# ---------------------------------------------------------------------------

# PATH without every folder that holds a yosys
real_yosys=$(command -v yosys) || { echo "map_test: yosys is not on PATH" >&2; exit 1; }
bare_path=$(tr ':' '\n' <<< "$PATH" | while read -r folder; do
                [ -x "$folder/yosys" ] || echo -n "$folder:"
            done)
bare_path=${bare_path%:}
expect_failure yosys_missing "yosys is not on PATH" \
    env PATH="$bare_path" "$script" "$cases/inverter.lib" OUT

# A yosys that never ends, and one that deletes the statistics it wrote
mkdir -p "$work/slow" "$work/no_stat"
printf '#!/bin/sh\nexec sleep 30\n' > "$work/slow/yosys"
printf '#!/bin/sh\n"%s" "$@"\nstatus=$?\nrm -f "$(dirname "$2")/stat.txt"\nexit $status\n' "$real_yosys" > "$work/no_stat/yosys"
chmod 755 "$work/slow/yosys" "$work/no_stat/yosys"
expect_failure yosys_time_out "Yosys timed out after 1 s" \
    env PATH="$work/slow:$bare_path" MAP_TIME_LIMIT=1 "$script" "$cases/inverter.lib" OUT
expect_failure statistics_missing "no statistics of inv_chain" \
    env PATH="$work/no_stat:$bare_path" "$script" "$cases/inverter.lib" OUT

# ---------------------------------------------------------------------------
# Result
# ---------------------------------------------------------------------------
if [ "$misses" -ne 0 ]; then
    echo "map_test: $misses of $total cases missed, outputs kept in $work"
    exit 1
fi
rm -rf "$work"
echo "map_test: $total cases passed"
