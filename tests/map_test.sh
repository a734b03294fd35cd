#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# map_test.sh  Mapping script on the cases of tests/cases/map
# ---------------------------------------------------------------------------
# Writes only to a mktemp folder, removed when every case passes and kept for
# reading when one misses.
set -uo pipefail
cd "$(dirname "$0")/.."

script=$PWD/scripts/map_design.sh
designs=$PWD/designs
cases=$PWD/tests/cases/map
proof_parts=(enable value)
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

# Design and netlist read with the cell functions of the Liberty and proven
# equal by a miter, once with every three-state buffer replaced by its enable
# and once by its value while driven. Sets proof_part to the part that failed.
prove() {
    local liberty=$1 design_file=$2 top=$3 folder=$4
    for proof_part in "${proof_parts[@]}"; do
        yosys -q -l "$folder/proof_$proof_part.log" -p "read_liberty \"$liberty\";
            read_verilog \"$folder/$top.v\"; rename $top netlist; read_verilog \"$design_file\";
            proc; tribuf; techmap -map \"$cases/proof_$proof_part.v\";
            select -assert-none t:\$tribuf t:\$_TBUF_;
            miter -equiv -flatten -make_assert $top netlist miter; hierarchy -top miter;
            sat -verify -prove-asserts miter" > /dev/null 2>&1 || return 1
    done
}

# Case name, Liberty, design picked, netlist count that must appear, a design
# file given in place of the pick and a text that must also appear. The
# netlist must be proven equal to its design.
expect_map() {
    local name=$1 liberty=$2 design=$3 count=$4 design_file=${5:-} text=${6:-} output status
    total=$((total + 1))
    output=$("$script" "$liberty" "$work/$name" ${design_file:+"$design_file"} 2>&1)
    status=$?
    if [ "$status" -ne 0 ]; then
        miss "$name" "exit status $status: $output"
    elif ! grep -qF "design $design " <<< "$output"; then
        miss "$name" "design $design not picked: $output"
    elif ! grep -qE "(cells |, )$count(,|$)" <<< "$output"; then
        miss "$name" "no count '$count': $output"
    elif [ -n "$text" ] && ! grep -qF -- "$text" <<< "$output"; then
        miss "$name" "text '$text' missing: $output"
    elif [ ! -s "$work/$name/$design.v" ] || [ ! -s "$work/$name/yosys.log" ]; then
        miss "$name" "netlist or log missing under $work/$name"
    elif ! prove "$liberty" "${design_file:-$designs/$design.v}" "$design" "$work/$name"; then
        miss "$name" "netlist not proven equal to its design (log $work/$name/proof_$proof_part.log)"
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

# One inverter drives the enables of every three-state buffer
expect_map six_cells       "$cases/six_cells.lib"       adder4     "fa_1 4" "" \
    "gate tbuf_n on ebufn_2 (A=A E_N=TE_B Y=Z)"
expect_map six_reversed    "$cases/six_reversed.lib"    adder4     "fa_1 4"     "" "clkinv_8 10, ebufn_2 4"
expect_map six_spelled     "$cases/six_spelled.lib"     adder4     "fa_1 4"     "" "clkinv_8 10, ebufn_2 4"
expect_map no_fa_ebufn     "$cases/no_fa_ebufn.lib"     mux_bus    "mux2i_1 12"
expect_map mux_ebufn       "$cases/mux_ebufn.lib"       mux_bus    "mux2i_1 12" "" "clkinv_8 13, ebufn_2 4"
expect_map no_mux_ebufn    "$cases/no_mux_ebufn.lib"    tbuf_chain "ebufn_2 1"
expect_map inverter_ebufn  "$cases/inverter_ebufn.lib"  tbuf_chain "ebufn_2 1"  "" "clkinv_8 9"
expect_map nor_mux_ebufn   "$cases/nor_mux_ebufn.lib"   mux_bus    "mux2i_1 12"
expect_map no_a2bb2o_ebufn "$cases/no_a2bb2o_ebufn.lib" mux_bus    "mux2i_1 12"

# Without ebufn_2 neither adder4 nor mux_bus is built
expect_map five_cells    "$cases/five_cells.lib"    inv_chain "clkinv_8 8"
expect_map five_reversed "$cases/five_reversed.lib" inv_chain "clkinv_8 8"
expect_map no_fa         "$cases/no_fa.lib"         inv_chain "clkinv_8 8"
expect_map mux_cells     "$cases/mux_cells.lib"     inv_chain "clkinv_8 8"
expect_map no_mux        "$cases/no_mux.lib"        inv_chain "clkinv_8 8"
expect_map inverter      "$cases/inverter.lib"      inv_chain "clkinv_8 8"
expect_map nor_mux       "$cases/nor_mux.lib"       inv_chain "clkinv_8 8"
expect_map five_spelled  "$cases/five_spelled.lib"  inv_chain "clkinv_8 8"
expect_map no_a2bb2o     "$cases/no_a2bb2o.lib"     inv_chain "clkinv_8 8"

# One inverter only, so the inverted multiplexer is on the $_NMUX_ rule
expect_map inverted_mux  "$cases/nor_mux.lib"       inverted_mux "clkinv_8 1" "$cases/inverted_mux.v"

# ---------------------------------------------------------------------------
# Cells found by function
# ---------------------------------------------------------------------------
expect_map renamed_inverter        "$cases/renamed_inverter.lib"        inv_chain  "myinv_2 8"
expect_map false_and_true_inverter "$cases/false_and_true_inverter.lib" inv_chain  "myinv_2 8"
expect_map renamed_ebufn           "$cases/renamed_ebufn.lib"           tbuf_chain "mybuf_2 1" "" \
    "gate tbuf_n on mybuf_2 (A=A E_N=TE_B Y=Z)"

# Both orders of the file, the same cell picked by name
expect_map two_inverters          "$cases/two_inverters.lib"          inv_chain "bufinv_8 8" "" \
    "gate inverter on bufinv_8 (A=A Y=Y), first by name of bufinv_8, clkinv_8"
expect_map two_inverters_reversed "$cases/two_inverters_reversed.lib" inv_chain "bufinv_8 8" "" \
    "gate inverter on bufinv_8 (A=A Y=Y), first by name of bufinv_8, clkinv_8"

# Data pins exchanged, so the rule connects A0 to pin A1
expect_map swapped_mux_ebufn "$cases/swapped_mux_ebufn.lib" mux_bus   "mymux2i_1 12" "" \
    "gate mux2i on mymux2i_1 (A0=A1 A1=A0 S=S Y=Y)"
expect_map swapped_mux       "$cases/swapped_mux.lib"       inv_chain "clkinv_8 8"

# One gate's function just wrong, so the next design is picked
expect_map nor_three_inputs_ebufn  "$cases/nor_three_inputs_ebufn.lib"  mux_bus    "mux2i_1 12"
expect_map wrong_carry_ebufn       "$cases/wrong_carry_ebufn.lib"       mux_bus    "mux2i_1 12"
expect_map mux_not_inverting_ebufn "$cases/mux_not_inverting_ebufn.lib" tbuf_chain "ebufn_2 1"
expect_map nor_three_inputs        "$cases/nor_three_inputs.lib"        inv_chain  "clkinv_8 8"
expect_map wrong_carry             "$cases/wrong_carry.lib"             inv_chain  "clkinv_8 8"
expect_map mux_not_inverting       "$cases/mux_not_inverting.lib"       inv_chain  "clkinv_8 8"

# Three-state cells that are no tbuf_n: enabled by a high TE_B, inverting,
# and floating only when A is also high
expect_map active_high_ebufn "$cases/active_high_ebufn.lib" inv_chain "clkinv_8 8"
expect_map inverting_ebufn   "$cases/inverting_ebufn.lib"   inv_chain "clkinv_8 8"
expect_map enable_with_data  "$cases/enable_with_data.lib"  inv_chain "clkinv_8 8"
expect_failure active_high_placed 'cells outside the Liberty: $_TBUF_ (1)' \
    "$script" "$cases/active_high_ebufn.lib" OUT "$designs/tbuf_chain.v"

expect_failure false_inverter "inv_chain lacks inverter" \
    "$script" "$cases/false_inverter.lib" OUT
expect_failure inverter_two_inputs "inv_chain lacks inverter" \
    "$script" "$cases/inverter_two_inputs.lib" OUT
expect_failure three_state_inverter "inv_chain lacks inverter" \
    "$script" "$cases/three_state_inverter.lib" OUT
expect_failure garbled_function "function of cell sky130_fd_sc_hd__myinv_2 cannot be read" \
    "$script" "$cases/garbled_function.lib" OUT
expect_failure no_function "function of cell sky130_fd_sc_hd__clkinv_8 cannot be read" \
    "$script" "$cases/no_function.lib" OUT
expect_failure garbled_three_state "function of cell sky130_fd_sc_hd__ebufn_2 cannot be read" \
    "$script" "$cases/garbled_three_state.lib" OUT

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

# A yosys that adds a line of no known form to the truth tables
mkdir -p "$work/added_line"
printf '#!/bin/sh\n"%s" "$@"\nstatus=$?\ncase "$4" in *functions.ys) echo "1 0 1" >> "$(dirname "$4")/tables.txt" ;; esac\nexit $status\n' \
    "$real_yosys" > "$work/added_line/yosys"
chmod 755 "$work/added_line/yosys"
expect_failure tables_garbled "truth tables not read" \
    env PATH="$work/added_line:$bare_path" "$script" "$cases/inverter.lib" OUT

# ---------------------------------------------------------------------------
# Failures of the reference gates and rules
# ---------------------------------------------------------------------------

# Copies of the script and designs, one without gates.v, one without the
# three-state map and one whose inverter rule names a port that the inverter
# gate lacks
for copy in no_gates no_three_state bad_macro; do
    mkdir -p "$work/$copy/scripts"
    cp "$script" "$PWD/scripts/map_helpers.sh" "$PWD/scripts/match_gates.awk" "$work/$copy/scripts/"
    cp -r "$designs" "$work/$copy/designs"
done
rm "$work/no_gates/designs/gates.v" "$work/no_three_state/designs/three_state.v"
sed -i 's/`INVERTER_A(/`INVERTER_IN(/' "$work/bad_macro/designs/techmap/not.v"
expect_failure gates_missing "reference gates are missing" \
    "$work/no_gates/scripts/map_design.sh" "$cases/inverter.lib" OUT
expect_failure three_state_missing "three-state map is missing" \
    "$work/no_three_state/scripts/map_design.sh" "$cases/inverter.lib" OUT
expect_failure unknown_macro "macro \`INVERTER_IN names no gate" \
    "$work/bad_macro/scripts/map_design.sh" "$cases/inverter.lib" OUT

# ---------------------------------------------------------------------------
# Proof of a wrong netlist
# ---------------------------------------------------------------------------

# Case name, the proof part that must fail and a sed script that spoils the
# adder4 netlist of case six_cells. The enable part must fail first, or the
# value part alone.
expect_proof_failure() {
    local name=$1 part=$2 edit=$3 netlist=$work/six_cells/adder4.v
    total=$((total + 1))
    mkdir -p "$work/$name"
    if [ ! -s "$netlist" ]; then
        miss "$name" "case six_cells left no netlist"
    elif ! sed -E "$edit" "$netlist" > "$work/$name/adder4.v" || cmp -s "$netlist" "$work/$name/adder4.v"; then
        miss "$name" "the netlist was not changed"
    elif prove "$cases/six_cells.lib" "$designs/adder4.v" adder4 "$work/$name"; then
        miss "$name" "the changed netlist was proven equal to adder4"
    elif [ "$proof_part" != "$part" ]; then
        miss "$name" "the $proof_part proof failed, not the $part proof"
    elif ! grep -q "model found: FAIL" "$work/$name/proof_$part.log"; then
        miss "$name" "the $part proof stopped without a counterexample (log $work/$name/proof_$part.log)"
    else
        echo "pass  $name: the $part proof failed (log $work/$name/proof_$part.log)"
    fi
}

# Enables driven by oe itself, and bus bits 0 and 1 exchanged
expect_proof_failure enable_not_inverted enable 's/\.TE_B\([^)]*\)/.TE_B(oe)/'
expect_proof_failure bus_bits_exchanged  value  's/\.Z\(y\[0\]\)/.Z(y_swap)/; s/\.Z\(y\[1\]\)/.Z(y[0])/; s/y_swap/y[1]/'

# A failed mapping into a folder that an earlier mapping filled leaves no
# netlist of that earlier run
total=$((total + 1))
"$script" "$cases/inverter.lib" "$work/stale" > /dev/null 2>&1
if [ ! -s "$work/stale/inv_chain.v" ]; then
    miss stale_netlist "the first mapping wrote no inv_chain.v"
elif output=$("$script" "$cases/garbled.lib" "$work/stale" 2>&1); then
    miss stale_netlist "the garbled Liberty mapped: $output"
elif compgen -G "$work/stale/*.v" > /dev/null; then
    miss stale_netlist "a netlist of the earlier mapping stays: $(echo "$work"/stale/*.v)"
else
    echo "pass  stale_netlist: no netlist left after: $output"
fi

# ---------------------------------------------------------------------------
# Result
# ---------------------------------------------------------------------------
if [ "$misses" -ne 0 ]; then
    echo "map_test: $misses of $total cases missed, outputs kept in $work"
    exit 1
fi
rm -rf "$work"
echo "map_test: $total cases passed"
