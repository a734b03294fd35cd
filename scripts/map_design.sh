#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# map_design.sh  Yosys mapping of one Liberty's design
# ---------------------------------------------------------------------------
set -uo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
designs_dir=$project/designs
prefix=sky130_fd_sc_hd__

fail() { echo "map_design: $*" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Designs and rules
# ---------------------------------------------------------------------------

# Designs in the order tried, with the cells that each needs
design_order=(adder4 mux_bus inv_chain)
declare -A design_cells=(
    [adder4]="clkinv_8 nor4_4 a2bb2o_2 mux2i_1 fa_1"
    [mux_bus]="clkinv_8 mux2i_1"
    [inv_chain]="clkinv_8"
)

# Techmap rules in designs/techmap, with the cells that each places
declare -A rule_cells=(
    [not]="clkinv_8"
    [nor]="nor4_4"
    [mux]="mux2i_1 clkinv_8"
    [nmux]="mux2i_1"
    [fa]="fa_1"
)

# ABC's default gate script less scorr and dretime, which act on registers
# only. On a design without registers scorr warns that the network is
# combinational.
abc_script='+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put'

# Seconds allowed to each Yosys run (MAP_TIME_LIMIT)
time_limit=${MAP_TIME_LIMIT:-300}

# ---------------------------------------------------------------------------
# Arguments and tools
# ---------------------------------------------------------------------------

# DESIGN, a Verilog file whose top module is named as the file, replaces the
# picked design for the tests. Its needed cells are then all the Liberty's.
[ $# -eq 2 ] || [ $# -eq 3 ] || fail "usage: map_design.sh LIBERTY OUTDIR [DESIGN]"
liberty=$1
outdir=$2
design_file=${3:-}

yosys=$(command -v yosys) || fail "yosys is not on PATH"
command -v timeout > /dev/null || fail "timeout is not on PATH"
[ -e "$liberty" ] || fail "$liberty: Liberty file is missing"
[ -f "$liberty" ] && [ -r "$liberty" ] || fail "$liberty: Liberty is not a readable file"
if [ -n "$design_file" ]; then
    [ -f "$design_file" ] && [ -r "$design_file" ] || fail "$design_file: design is not a readable file"
fi
mkdir -p "$outdir" || fail "$outdir: cannot make the output folder"

liberty_log=$outdir/liberty.log
liberty_cells=$outdir/liberty_cells.txt
map_script=$outdir/map.ys
map_log=$outdir/yosys.log
stat_file=$outdir/stat.txt
rm -f "$outdir/liberty.ys" "$liberty_log" "$liberty_cells" "$map_script" "$map_log" "$stat_file"

# Fails on a Yosys error or on any Warning line of the log
check_log() {
    local log=$1 status=$2 what=$3 warnings
    [ "$status" -ne 124 ] || fail "Yosys timed out after $time_limit s $what (log $log)"
    if [ "$status" -ne 0 ]; then
        fail "Yosys failed $what (status $status, log $log): $(grep -m 3 'ERROR' "$log" | paste -sd ' ')"
    fi
    warnings=$(grep -n 'Warning' "$log")
    [ -z "$warnings" ] || fail "Yosys warned $what (log $log): $(paste -sd ' ' <<< "$warnings")"
}

# True when the list given holds every cell named by its short name
holds_all() {
    local list=$1 cell
    shift
    for cell in "$@"; do
        grep -qx "$prefix$cell" <<< "$list" || return 1
    done
}

# ---------------------------------------------------------------------------
# Cells of the Liberty
# ---------------------------------------------------------------------------
printf 'read_liberty -lib "%s"\ntee -q -o "%s" select -list =A:blackbox\n' \
    "$liberty" "$liberty_cells" > "$outdir/liberty.ys"
timeout "$time_limit" "$yosys" -l "$liberty_log" -s "$outdir/liberty.ys" > /dev/null 2>&1
check_log "$liberty_log" $? "reading $liberty"
cells=$(grep -v / "$liberty_cells" | sort)
[ -n "$cells" ] || fail "$liberty: Liberty holds no cell"

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
if [ -n "$design_file" ]; then
    design=$(basename "$design_file" .v)
    needed=$cells
else
    design=
    for candidate in "${design_order[@]}"; do
        # shellcheck disable=SC2086
        if holds_all "$cells" ${design_cells[$candidate]}; then
            design=$candidate
            break
        fi
    done
    if [ -z "$design" ]; then
        wants=$(for candidate in "${design_order[@]}"; do echo -n "$candidate needs ${design_cells[$candidate]}, "; done)
        fail "$liberty: cells $(tr '\n' ' ' <<< "$cells")build no design (${wants%, })"
    fi
    design_file=$designs_dir/$design.v
    needed=$(for cell in ${design_cells[$design]}; do echo "$prefix$cell"; done)
fi
netlist=$outdir/$design.v
rm -f "$netlist"

# ---------------------------------------------------------------------------
# Mapping script
# ---------------------------------------------------------------------------

# Rules, gates and adders from the needed cells
maps=
for rule in not nor mux nmux fa; do
    # shellcheck disable=SC2086
    holds_all "$needed" ${rule_cells[$rule]} && maps+=" -map $designs_dir/techmap/$rule.v"
done
gates=
if holds_all "$needed" nor4_4; then
    gates=NOR
    holds_all "$needed" mux2i_1 && gates+=,MUX,NMUX
fi

# Every Liberty cell subtracted from all cells leaves the foreign ones
foreign="t:*"
for cell in $cells; do foreign+=" t:$cell %d"; done

{
    echo "read_liberty -lib \"$liberty\""
    echo "read_verilog \"$design_file\""
    echo "hierarchy -check -top $design"
    echo "synth -noabc -top $design"
    if holds_all "$needed" fa_1; then
        echo "extract_fa -fa"
        echo "opt_clean"
    fi
    [ -z "$gates" ] || echo "abc -script $abc_script -g $gates"
    [ -z "$maps" ] || echo "techmap$maps"
    echo "flatten -noscopeinfo"
    echo "hierarchy -top $design"
    echo "opt_clean"
    echo "tee -q -o \"$stat_file\" stat"
    echo "write_verilog -noattr \"$netlist\""
    echo "select -assert-none $foreign"
} > "$map_script"

# ---------------------------------------------------------------------------
# Mapping and checks
# ---------------------------------------------------------------------------
timeout "$time_limit" "$yosys" -l "$map_log" -s "$map_script" > /dev/null 2>&1
status=$?

# Cell counts from stat: the type lines that follow the cells line
counts=$(awk '/^ *[0-9]+ cells$/ { inside = 1; next }
              inside && NF == 2 && $1 ~ /^[0-9]+$/ { print $2, $1; next }
              { inside = 0 }' "$stat_file" 2> /dev/null | sort)

if [ "$status" -ne 0 ] && grep -q 'Assertion failed: selection is not empty' "$map_log"; then
    outside=$(while read -r type count; do
                  grep -qx "$type" <<< "$cells" || echo -n "$type ($count), "
              done <<< "$counts")
    outside=${outside%, }
    fail "$design on $liberty: mapped netlist holds cells outside the Liberty: ${outside:-see $map_log}"
fi
check_log "$map_log" "$status" "mapping $design on $liberty"
grep -qsx "=== $design ===" "$stat_file" || fail "$design on $liberty: no statistics of $design in $stat_file"

for cell in $needed; do
    grep -q "^$cell " <<< "$counts" || fail "$design on $liberty: $cell is needed but not placed"
done

summary=$(while read -r type count; do echo -n "${type#"$prefix"} $count, "; done <<< "$counts")
echo "map: $liberty  design $design  cells ${summary%, }"
