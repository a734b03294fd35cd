#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# map_design.sh  Yosys mapping of one Liberty's design
# ---------------------------------------------------------------------------
set -uo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
designs_dir=$project/designs
rules_dir=$designs_dir/techmap
gates_file=$designs_dir/gates.v

# Left out of the cell names that the script prints
prefix=sky130_fd_sc_hd__

# Sorts and picks by byte value, whatever the caller's locale
export LC_ALL=C

fail() { echo "map_design: $*" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Designs and ABC
# ---------------------------------------------------------------------------

# Designs in the order tried
design_order=(adder4 mux_bus inv_chain)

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
for candidate in "${design_order[@]}"; do
    for suffix in instances.ys instances.log instances.txt gates.ys gates.log gates.txt; do
        old_files+=("$probe_dir/${candidate}_$suffix")
    done
done
for template in "${templates[@]}"; do old_files+=("$rules_out/${template##*/}"); done
rm -f "${old_files[@]}"
mkdir -p "$probe_dir" "$rules_out" || fail "$outdir: cannot make the probe and rule folders"

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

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

# Runs one Yosys script, leaving the status in yosys_status
run_yosys() {
    timeout "$time_limit" "$yosys" -l "$2" -s "$1" > /dev/null 2>&1
    yosys_status=$?
}

# Types and counts of the cells in a stat report, "TYPE COUNT" a line
stat_counts() {
    awk '/^ *[0-9]+ cells$/ { inside = 1; next }
         inside && NF == 2 && $1 ~ /^[0-9]+$/ { print $2, $1; next }
         { inside = 0 }' "$1" 2> /dev/null | sort
}

# Number of words in the first argument, into word_count
count_words() {
    local -a words=($1)
    word_count=${#words[@]}
}

# Verilog identifier of a name, escaped where it is not a simple one, into
# identifier
to_identifier() {
    if [[ $1 =~ ^[A-Za-z_][A-Za-z0-9_\$]*$ ]]; then
        identifier=$1
    else
        identifier="\\$1 "
    fi
}

# Pins of each module from the "MODULE/PIN" lists of input and output ports,
# sorted by name into the arrays named by the third to fifth arguments. A
# port on both lists is an inout.
sort_pins() {
    local module direction pin
    local -n input_pins=$3 output_pins=$4 inout_pins=$5
    while read -r module direction pin; do
        case $direction in
            input)  input_pins[$module]+="$pin " ;;
            output) output_pins[$module]+="$pin " ;;
            *)      inout_pins[$module]+="$pin " ;;
        esac
    done < <(awk 'FILENAME == ARGV[1] { direction[$0] = "input"; next }
                  $0 in direction { direction[$0] = "inout"; next }
                  { direction[$0] = "output" }
                  END {
                      for (port in direction) {
                          slash = index(port, "/")
                          if (slash) print substr(port, 1, slash - 1), direction[port], substr(port, slash + 1)
                      }
                  }' "$1" "$2" | sort)
}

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
# inout and its pin counts are a gate's
declare -A shape=()
for gate in $gates; do
    count_words "${gate_inputs_of[$gate]}"
    inputs=$word_count
    count_words "${gate_outputs_of[$gate]}"
    shape[$inputs,$word_count]=1
done
{
    echo "read_liberty \"$liberty\""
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
# PORT=PIN ...". A cell that Yosys could not evaluate (a three-state output)
# stands in for no gate.
found=$(awk '
function stop(message) {
    print "line " NR " of the tables: " message
    stopped = 1
    exit 1
}

# Row of a table from its input values, the first input most significant
function row_of(bits,    i, row) {
    row = 0
    for (i = 1; i <= length(bits); i++) row = row * 2 + substr(bits, i, 1)
    return row
}

function assign_inputs(g, c, port,    pin) {
    if (port > inputs[g]) return assign_outputs(g, c, 1)
    for (pin = 1; pin <= inputs[c]; pin++) {
        if (input_used[pin]) continue
        input_used[pin] = 1
        input_pin[port] = pin
        if (assign_inputs(g, c, port + 1)) { input_used[pin] = 0; return 1 }
        input_used[pin] = 0
    }
    return 0
}

function assign_outputs(g, c, port,    pin) {
    if (port > outputs[g]) return same_table(g, c)
    for (pin = 1; pin <= outputs[c]; pin++) {
        if (output_used[pin]) continue
        output_used[pin] = 1
        output_pin[port] = pin
        if (assign_outputs(g, c, port + 1)) { output_used[pin] = 0; return 1 }
        output_used[pin] = 0
    }
    return 0
}

function same_table(g, c,    row, port, bits, cell_bits) {
    for (row = 0; row < 2 ^ inputs[g]; row++) {
        bits = ""
        for (port = inputs[g] - 1; port >= 0; port--) bits = bits int(row / 2 ^ port) % 2
        for (port = 1; port <= inputs[g]; port++) cell_bit[input_pin[port]] = substr(bits, port, 1)
        cell_bits = ""
        for (port = 1; port <= inputs[c]; port++) cell_bits = cell_bits cell_bit[port]
        for (port = 1; port <= outputs[g]; port++)
            if (value[g, row, output_name[g, port]] != value[c, row_of(cell_bits), output_name[c, output_pin[port]]])
                return 0
    }
    return 1
}

# Markers
/^(cell|gate) / {
    if (NF != 2) stop("marker without one name")
    t = ++count
    kind[t] = $1
    name[t] = $2
    next
}

# Log lines of eval
/^$/ || /^[0-9]+\. Executing EVAL pass/ { next }
/^Failed to evaluate / {
    if (!t) stop("evaluation before any marker")
    broken[t] = 1
    next
}

# Header, rule and rows
/\\/ {
    if (!t || inputs[t]) stop("header out of place")
    side = 1
    for (i = 1; i <= NF; i++) {
        if ($i == "|") { side = 2; continue }
        if ($i !~ /^\\/) stop("header field " $i)
        if (side == 1) input_name[t, ++inputs[t]] = substr($i, 2)
        else output_name[t, ++outputs[t]] = substr($i, 2)
    }
    if (!inputs[t] || !outputs[t]) stop("header without inputs or outputs")
    next
}
/^ *-+( +-+)* +\|( +-+)+ *$/ { next }
/^ *1'\''/ {
    if (!t || !inputs[t] || NF != inputs[t] + outputs[t] + 1 || $(inputs[t] + 1) != "|")
        stop("row out of place or of the wrong width")
    bits = ""
    for (i = 1; i <= NF; i++) {
        if (i == inputs[t] + 1) continue
        if ($i !~ /^1'\''[01xz]$/ || (i <= inputs[t] && $i !~ /[01]$/)) stop("value " $i)
        if (i <= inputs[t]) bits = bits substr($i, 3)
    }
    row = row_of(bits)
    if ((t, row) in seen) stop("row repeated")
    seen[t, row] = 1
    rows[t]++
    for (i = 1; i <= outputs[t]; i++) value[t, row, output_name[t, i]] = substr($(inputs[t] + 1 + i), 3)
    next
}
{ stop("unparsed: " $0) }

END {
    if (stopped) exit 1
    for (t = 1; t <= count; t++) {
        if (broken[t] && kind[t] == "gate") { print "gate " name[t] " could not be evaluated"; exit 1 }
        if (!broken[t] && rows[t] != 2 ^ inputs[t]) { print "table of " name[t] " is incomplete"; exit 1 }

        # Outputs in the order of their names
        for (i = 2; i <= outputs[t]; i++)
            for (j = i; j > 1 && output_name[t, j - 1] > output_name[t, j]; j--) {
                swap = output_name[t, j]
                output_name[t, j] = output_name[t, j - 1]
                output_name[t, j - 1] = swap
            }
    }
    for (g = 1; g <= count; g++) {
        if (kind[g] != "gate") continue
        for (c = 1; c <= count; c++) {
            if (kind[c] != "cell" || broken[c]) continue
            if (inputs[c] != inputs[g] || outputs[c] != outputs[g]) continue
            if (!assign_inputs(g, c, 1)) continue
            line = name[g] " " name[c]
            for (i = 1; i <= inputs[g]; i++) line = line " " input_name[g, i] "=" input_name[c, input_pin[i]]
            for (i = 1; i <= outputs[g]; i++) line = line " " output_name[g, i] "=" output_name[c, output_pin[i]]
            print line
        }
    }
}' "$tables") || fail "$tables: truth tables not read: $found"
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
    echo "synth -noabc -top $design"
    if [[ $passed == *' $fa '* ]]; then
        echo "extract_fa -fa"
        echo "opt_clean"
    fi
    [ -z "$abc_gates" ] || echo "abc -script $abc_script -g ${abc_gates#,}"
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
