#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# map_design.sh  Yosys mapping of one Liberty's design
# ---------------------------------------------------------------------------
set -uo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
designs_dir=$project/designs
rules_dir=$designs_dir/techmap
gates_file=$designs_dir/gates.v
three_state_map=$designs_dir/three_state.v

# Left out of the cell names that the script prints
prefix=sky130_fd_sc_hd__

# Sorts and picks by byte value, whatever the caller's locale
export LC_ALL=C

fail() { echo "map_design: $*" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Designs and ABC
# ---------------------------------------------------------------------------

# Designs in the order tried
design_order=(adder4 mux_bus tbuf_chain inv_chain)

# Gate types of abc -g. A generic gate of these without a rule of its own is
# left to ABC, which then needs the rules of $_NOT_ and of a two-input gate.
abc_two_input=(AND NAND OR NOR XOR XNOR ANDNOT ORNOT)
abc_wider=(MUX NMUX AOI3 OAI3 AOI4 OAI4)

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
[ -f "$gates_file" ] || fail "$gates_file: reference gates are missing"
[ -f "$three_state_map" ] || fail "$three_state_map: three-state map is missing"
templates=("$rules_dir"/*.v)
[ -f "${templates[0]}" ] || fail "$rules_dir: no techmap rule"
mkdir -p "$outdir" || fail "$outdir: cannot make the output folder"

liberty_script=$outdir/liberty.ys
liberty_log=$outdir/liberty.log
liberty_cells=$outdir/liberty_cells.txt
liberty_inputs=$outdir/liberty_inputs.txt
liberty_outputs=$outdir/liberty_outputs.txt
gate_inputs=$outdir/gate_inputs.txt
gate_outputs=$outdir/gate_outputs.txt
functions_script=$outdir/functions.ys
functions_log=$outdir/functions.log
tables=$outdir/tables.txt
gates_found=$outdir/gates.txt
probe_dir=$outdir/probe
rules_out=$outdir/rules
map_script=$outdir/map.ys
map_log=$outdir/yosys.log
stat_file=$outdir/stat.txt

# Files of an earlier run, the probes and rules included
old_files=("$liberty_script" "$liberty_log" "$liberty_cells" "$liberty_inputs" "$liberty_outputs"
           "$gate_inputs" "$gate_outputs" "$functions_script" "$functions_log" "$tables"
           "$gates_found" "$map_script" "$map_log" "$stat_file")
# A failed mapping must leave no netlist that an earlier run mapped
for candidate in "${design_order[@]}"; do
    old_files+=("$outdir/$candidate.v")
    for suffix in instances.ys instances.log instances.txt gates.ys gates.log gates.txt; do
        old_files+=("$probe_dir/${candidate}_$suffix")
    done
done
[ -z "$design_file" ] || old_files+=("$outdir/$(basename "$design_file" .v).v")
for template in "${templates[@]}"; do old_files+=("$rules_out/${template##*/}"); done
rm -f "${old_files[@]}"
mkdir -p "$probe_dir" "$rules_out" || fail "$outdir: cannot make the probe and rule folders"

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
# shellcheck source=scripts/map_helpers.sh
source "$project/scripts/map_helpers.sh"

# ---------------------------------------------------------------------------
# Cells of the Liberty and reference gates
# ---------------------------------------------------------------------------
{
    echo "read_liberty -lib \"$liberty\""
    echo "tee -q -o \"$liberty_cells\" select -list =A:blackbox"
    echo "tee -q -o \"$liberty_inputs\" select -list =A:blackbox/i:*"
    echo "tee -q -o \"$liberty_outputs\" select -list =A:blackbox/o:*"
    echo "design -reset"
    echo "read_verilog \"$gates_file\""
    echo "tee -q -o \"$gate_inputs\" select -list */i:*"
    echo "tee -q -o \"$gate_outputs\" select -list */o:*"
} > "$liberty_script"
run_yosys "$liberty_script" "$liberty_log"
check_log "$liberty_log" "$yosys_status" "reading $liberty"
cells=$(grep -v / "$liberty_cells" | sort)
[ -n "$cells" ] || fail "$liberty: Liberty holds no cell"
declare -A is_cell=()
for cell in $cells; do is_cell[$cell]=1; done

declare -A cell_inputs=() cell_outputs=() cell_inouts=()
declare -A gate_inputs_of=() gate_outputs_of=() gate_inouts_of=()
sort_pins "$liberty_inputs" "$liberty_outputs" cell_inputs cell_outputs cell_inouts
sort_pins "$gate_inputs" "$gate_outputs" gate_inputs_of gate_outputs_of gate_inouts_of
gates=$(printf '%s\n' "${!gate_inputs_of[@]}" | sort)
for gate in $gates; do
    [ -n "${gate_outputs_of[$gate]:-}" ] && [ -z "${gate_inouts_of[$gate]:-}" ] ||
        fail "$gates_file: gate $gate needs inputs and outputs only"
done

# ---------------------------------------------------------------------------
# Truth tables
# ---------------------------------------------------------------------------

# Every cell's function is read, but a cell is evaluated only when it has no
# inout and its pin counts are a gate's. Three-state outputs are first mapped
# so that eval gives z while they float.
declare -A shape=()
for gate in $gates; do
    count_words "${gate_inputs_of[$gate]}"
    inputs=$word_count
    count_words "${gate_outputs_of[$gate]}"
    shape[$inputs,$word_count]=1
done
{
    echo "read_liberty \"$liberty\""
    echo "techmap -map \"$three_state_map\""
    for cell in $cells; do
        [ -z "${cell_inouts[$cell]:-}" ] || continue
        count_words "${cell_inputs[$cell]:-}"
        inputs=$word_count
        count_words "${cell_outputs[$cell]:-}"
        [ -n "${shape[$inputs,$word_count]:-}" ] || continue
        pins=${cell_inputs[$cell]% }
        echo "tee -q -a \"$tables\" log cell $cell"
        echo "tee -q -a \"$tables\" eval -table ${pins// /,} $cell"
    done
    echo "design -reset"
    echo "read_verilog \"$gates_file\""
    for gate in $gates; do
        pins=${gate_inputs_of[$gate]% }
        echo "tee -q -a \"$tables\" log gate $gate"
        echo "tee -q -a \"$tables\" eval -table ${pins// /,} $gate"
    done
} > "$functions_script"
run_yosys "$functions_script" "$functions_log"

# Yosys stops at the first function that it cannot read and names its cell
if [ "$yosys_status" -ne 0 ] && [ "$yosys_status" -ne 124 ]; then
    error=$(grep -m 1 'ERROR' "$functions_log")
    bad_cell=$(sed -n 's/.*\(in\|of cell\) \([^ ]*\)\.$/\2/p' <<< "$error")
    if [ -n "$bad_cell" ] && [ -n "${is_cell[$bad_cell]:-}" ]; then
        fail "$liberty: function of cell $bad_cell cannot be read (log $functions_log): $error"
    fi
fi
check_log "$functions_log" "$yosys_status" "reading the functions of $liberty"

# ---------------------------------------------------------------------------
# Gates of the Liberty
# ---------------------------------------------------------------------------

# Each cell is tried on each gate with its pin counts, under every assignment
# of its pins to the gate's ports, in the order of the pin names. The first
# assignment under which the tables are equal is written as "GATE CELL
# PORT=PIN ...". A cell that Yosys could not evaluate stands in for no gate.
found=$(awk -f "$project/scripts/match_gates.awk" "$tables") || fail "$tables: truth tables not read: $found"
sort -k1,1 -k2,2 <<< "$found" | grep -v '^$' > "$gates_found"

# Where cells share a gate, the cell whose name sorts first is taken
declare -A gate_cell=() gate_ports=() gate_choices=() fill=() macro_gate=()
while read -r gate cell ports; do
    gate_choices[$gate]+="${cell#"$prefix"}, "
    [ -z "${gate_cell[$gate]:-}" ] || continue
    gate_cell[$gate]=$cell
    gate_ports[$gate]=$ports
    to_identifier "$cell"
    fill[${gate^^}]=$identifier
    for pair in $ports; do
        to_identifier "${pair#*=}"
        fill[${gate^^}_${pair%%=*}]=$identifier
    done
done < "$gates_found"

# Macros of every gate, found or not
for gate in $gates; do
    macro_gate[${gate^^}]=$gate
    for port in ${gate_inputs_of[$gate]} ${gate_outputs_of[$gate]}; do macro_gate[${gate^^}_$port]=$gate; done
done

# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

# A rule is written for the run when the Liberty has every gate it names
declare -A rule_type=() rule_of_type=() rule_cells=() rule_lacks=()
rules=
for template in "${templates[@]}"; do
    rule=${template##*/}
    rule=${rule%.v}
    rules+="$rule "
    type=$(sed -n 's/^module \\\([^ (]*\).*/\1/p' "$template")
    [ -n "$type" ] && [[ $type != *$'\n'* ]] || fail "$template: rule holds not exactly one module"
    [ -z "${rule_of_type[$type]:-}" ] || fail "$template: a second rule for $type"
    rule_type[$rule]=$type
    rule_of_type[$type]=$rule

    missing=
    placed=
    for macro in $(grep -o '`[A-Za-z_][A-Za-z0-9_]*' "$template" | sort -u); do
        macro=${macro#\`}
        gate=${macro_gate[$macro]:-}
        [ -n "$gate" ] || fail "$template: macro \`$macro names no gate of $gates_file"
        if [ -z "${gate_cell[$gate]:-}" ]; then
            [[ " $missing " == *" $gate "* ]] || missing+="$gate "
        elif [ "$macro" = "${gate^^}" ]; then
            placed+="${gate_cell[$gate]} "
        fi
    done
    if [ -n "$missing" ]; then
        rule_lacks[$rule]=${missing% }
        continue
    fi
    rule_cells[$rule]=${placed% }

    for macro in "${!fill[@]}"; do printf '%s\t%s\n' "$macro" "${fill[$macro]}"; done |
        awk -F'\t' '
            NR == FNR { value[$1] = $2; next }
            {
                line = $0
                text = ""
                while (match(line, /`[A-Za-z_][A-Za-z0-9_]*/)) {
                    macro = substr(line, RSTART + 1, RLENGTH - 1)
                    if (!(macro in value)) exit 1
                    text = text substr(line, 1, RSTART - 1) value[macro]
                    line = substr(line, RSTART + RLENGTH)
                }
                print text line
            }' - "$template" > "$rules_out/$rule.v" || fail "$template: rule not written"
done

# ---------------------------------------------------------------------------
# Needs of a design
# ---------------------------------------------------------------------------

# True when a generic type is a gate of abc -g, of the list named second
abc_gate() {
    local -n list=$2
    local gate
    for gate in "${list[@]}"; do [ "$1" = "\$_${gate}_" ] && return 0; done
    return 1
}

# Adds one item to lacks, once
lack() {
    [[ ", $lacks" == *", $1, "* ]] || lacks+="$1, "
}

# Adds a rule's cells to needed, or the gates it lacks to lacks
needs_rule() {
    local gate
    if [ -n "${rule_cells[$1]:-}" ]; then
        needed+="${rule_cells[$1]} "
    else
        for gate in ${rule_lacks[$1]}; do lack "$gate"; done
    fi
}

# Cells that a design instantiates, then the generic gates left by synth and
# extract_fa, each listed by stat in a Yosys run of its own. The first run
# reads no Liberty, so that a cell missing from it is a lack and not an
# error. Sets needed to the cells needed and lacks to what the Liberty lacks.
design_needs() {
    local candidate=$1 file=$designs_dir/$1.v base=$probe_dir/$1 type count rule left_to_abc= two_input=
    needed=
    lacks=

    # Instances
    {
        echo "read_verilog \"$file\""
        echo "hierarchy -top $candidate"
        echo "flatten -noscopeinfo"
        echo "tee -q -o \"${base}_instances.txt\" stat"
    } > "${base}_instances.ys"
    run_yosys "${base}_instances.ys" "${base}_instances.log"
    check_log "${base}_instances.log" "$yosys_status" "listing the cells of $candidate"
    grep -qsx "=== $candidate ===" "${base}_instances.txt" ||
        fail "$candidate: no statistics of $candidate in ${base}_instances.txt"
    while read -r type count; do
        [ -n "$type" ] && [ "${type:0:1}" != '$' ] || continue
        if [ -n "${is_cell[$type]:-}" ]; then needed+="$type "; else lack "${type#"$prefix"}"; fi
    done <<< "$(stat_counts "${base}_instances.txt")"
    [ -z "$lacks" ] || return 0

    # Generic gates
    {
        echo "read_liberty -lib \"$liberty\""
        echo "read_verilog \"$file\""
        echo "hierarchy -check -top $candidate"
        echo "proc"
        echo "tribuf"
        echo "synth -noabc -top $candidate"
        echo "extract_fa -fa"
        echo "opt_clean"
        echo "flatten -noscopeinfo"
        echo "tee -q -o \"${base}_gates.txt\" stat"
    } > "${base}_gates.ys"
    run_yosys "${base}_gates.ys" "${base}_gates.log"
    check_log "${base}_gates.log" "$yosys_status" "probing $candidate on $liberty"
    grep -qsx "=== $candidate ===" "${base}_gates.txt" ||
        fail "$candidate: no statistics of $candidate in ${base}_gates.txt"
    while read -r type count; do
        [ -n "$type" ] && [ "${type:0:1}" = '$' ] || continue
        rule=${rule_of_type[$type]:-}
        if [ -n "$rule" ]; then
            needs_rule "$rule"
        elif abc_gate "$type" abc_two_input || abc_gate "$type" abc_wider; then
            left_to_abc=1
        else
            lack "a rule for $type"
        fi
    done <<< "$(stat_counts "${base}_gates.txt")"

    # ABC maps onto every two-input gate whose rule is written, and adds
    # inverters. With none written, the gates of every such rule are lacking.
    if [ -n "$left_to_abc" ]; then
        rule=${rule_of_type['$_NOT_']:-}
        if [ -n "$rule" ]; then needs_rule "$rule"; else lack 'a rule for $_NOT_'; fi
        for rule in $rules; do
            abc_gate "${rule_type[$rule]}" abc_two_input && [ -n "${rule_cells[$rule]:-}" ] && two_input+="$rule "
        done
        if [ -z "$two_input" ]; then
            for rule in $rules; do
                abc_gate "${rule_type[$rule]}" abc_two_input && two_input+="$rule "
            done
            [ -n "$two_input" ] || lack "a rule for a two-input gate"
        fi
        for rule in $two_input; do needs_rule "$rule"; done
    fi
}

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
if [ -n "$design_file" ]; then
    design=${design_file##*/}
    design=${design%.v}
    needed=$cells
else
    design=
    reasons=
    for candidate in "${design_order[@]}"; do
        design_needs "$candidate"
        if [ -z "$lacks" ]; then
            design=$candidate
            break
        fi
        reasons+="$candidate lacks ${lacks%, }; "
    done
    if [ -z "$design" ]; then
        names=
        for cell in $cells; do names+="${cell#"$prefix"} "; done
        fail "$liberty: cells ${names}build no design (${reasons%; })"
    fi
    design_file=$designs_dir/$design.v
    needed=$(printf '%s\n' $needed | sort -u)
fi
declare -A is_needed=()
for cell in $needed; do is_needed[$cell]=1; done
netlist=$outdir/$design.v
rm -f "$netlist"

# ---------------------------------------------------------------------------
# Mapping script
# ---------------------------------------------------------------------------

# Rules whose cells are all needed, with the types they place
maps=
passed=
for rule in $rules; do
    [ -n "${rule_cells[$rule]:-}" ] || continue
    placed=1
    for cell in ${rule_cells[$rule]}; do [ -n "${is_needed[$cell]:-}" ] || placed=; done
    [ -n "$placed" ] || continue
    maps+=" -map $rules_out/$rule.v"
    passed+=" ${rule_type[$rule]} "
done

# ABC runs only with a two-input gate to map onto
abc_gates=
for gate in "${abc_two_input[@]}"; do
    [[ $passed != *" \$_${gate}_ "* ]] || abc_gates+=",$gate"
done
if [ -n "$abc_gates" ]; then
    for gate in "${abc_wider[@]}"; do
        [[ $passed != *" \$_${gate}_ "* ]] || abc_gates+=",$gate"
    done
fi

# Gates placed, each with its cell and the cells it was picked from
for gate in $gates; do
    cell=${gate_cell[$gate]:-}
    [ -n "$cell" ] && [ -n "${is_needed[$cell]:-}" ] || continue
    choices=${gate_choices[$gate]%, }
    line="map: gate $gate on ${cell#"$prefix"} (${gate_ports[$gate]})"
    [[ $choices != *,* ]] || line+=", first by name of $choices"
    echo "$line"
done

# Every Liberty cell subtracted from all cells leaves the foreign ones
foreign="t:*"
for cell in $cells; do foreign+=" t:$cell %d"; done

{
    echo "read_liberty -lib \"$liberty\""
    echo "read_verilog \"$design_file\""
    echo "hierarchy -check -top $design"
    echo "proc"
    echo "tribuf"
    echo "synth -noabc -top $design"
    if [[ $passed == *' $fa '* ]]; then
        echo "extract_fa -fa"
        echo "opt_clean"
    fi
    [ -z "$abc_gates" ] || echo "abc -script $abc_script -g ${abc_gates#,}"
    [ -z "$maps" ] || echo "techmap$maps"
    echo "flatten -noscopeinfo"
    echo "hierarchy -top $design"
    echo "opt_merge -share_all"
    echo "opt_clean"
    echo "tee -q -o \"$stat_file\" stat"
    echo "write_verilog -noattr \"$netlist\""
    echo "select -assert-none $foreign"
} > "$map_script"

# ---------------------------------------------------------------------------
# Mapping and checks
# ---------------------------------------------------------------------------
run_yosys "$map_script" "$map_log"
status=$yosys_status
counts=$(stat_counts "$stat_file")

if [ "$status" -ne 0 ] && grep -q 'Assertion failed: selection is not empty' "$map_log"; then
    outside=$(while read -r type count; do
                  [ -n "${is_cell[$type]:-}" ] || echo -n "$type ($count), "
              done <<< "$counts")
    outside=${outside%, }
    fail "$design on $liberty: mapped netlist holds cells outside the Liberty: ${outside:-see $map_log}"
fi
check_log "$map_log" "$status" "mapping $design on $liberty"
grep -qsx "=== $design ===" "$stat_file" || fail "$design on $liberty: no statistics of $design in $stat_file"

for cell in $needed; do
    grep -q "^$cell " <<< "$counts" || fail "$design on $liberty: $cell is needed but not placed"
done

summary=
while read -r type count; do summary+="${type#"$prefix"} $count, "; done <<< "$counts"
echo "map: $liberty  design $design  cells ${summary%, }"
