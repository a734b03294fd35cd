#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# robustness.sh  Bad inputs tried on the built keld
# ---------------------------------------------------------------------------
# Writes build/reports/robustness.md; `make robustness` copies it to reports/.
# Every keld case runs keld and ngspice for real, on clkinv_8 at one corner
# with --passes 0, in its own copy of a project root under build/robustness.
# A case that cannot run is written down in its row and fails the script.
set -uo pipefail
cd "$(dirname "$0")/.."

project=$PWD
keld=$project/build/cmake/keld
tests=$project/build/cmake/keld_tests
work=$project/build/robustness
report=$project/build/reports/robustness.md
jobs=${JOBS:-$(nproc)}
corner=tt_025C_1v80
cell=sky130_fd_sc_hd__clkinv_8
kit_lib=sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
kit_spice=sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
real_ngspice=$(command -v ngspice) || { echo "robustness: ngspice is not on PATH" >&2; exit 1; }
[ -x "$keld" ] && [ -x "$tests" ] || { echo "robustness: build keld first (make build)" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "robustness: PDK_ROOT is not set" >&2; exit 1; }
for tool in flock setsid taskset unshare mount pgrep yosys timeout; do
    command -v "$tool" > /dev/null || { echo "robustness: $tool is not on PATH" >&2; exit 1; }
done
env --default-signal=INT true 2> /dev/null || { echo "robustness: env has no --default-signal" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work" "$(dirname "$report")"
rows=$work/rows.md
: > "$rows"
unrun=()

# ---------------------------------------------------------------------------
# Project roots and kit copies
# ---------------------------------------------------------------------------

# Decks and parameters linked; library.toml with clkinv_8 and the corner only,
# plus the cells given. library.cells may span several lines. The sample's
# cut of other cells ([sample.corners_of]) is left out with them.
make_root() {
    local root=$1 extra=${2:-}
    mkdir -p "$root"
    ln -s "$project/decks" "$root/decks"
    ln -s "$project/params" "$root/params"
    awk -v cells="\"$cell\"$extra" -v sample_cells="\"$cell\"" -v corners="\"$corner\"" '
        open            { open = ($0 !~ /\]/); next }
        /^\[/           { cut = ($0 == "[sample.corners_of]") }
        cut             { next }
        /^cells = /     { print "cells = [" cells "]"; open = ($0 !~ /\]/); next }
        /^cells   = /   { print "cells   = [" sample_cells "]"; next }
        /^corners = /   { print "corners = [" corners "]"; next }
        { print }' "$project/library.toml" > "$root/library.toml"
}

# A root's own copy of the parameter folder in place of the link
own_params() {
    rm "$1/params"
    cp -r "$project/params" "$1/params"
}

# A copy of the root with its build folder
copy_root() { cp -a "$1" "$2"; }

# The kit's tt Liberty and SPICE file linked, model library and release file
# linked; the caller replaces one file
make_kit() {
    local kit=$1
    mkdir -p "$kit/$(dirname "$kit_lib")" "$kit/$(dirname "$kit_spice")" "$kit/sky130A/libs.tech"
    ln -s "$PDK_ROOT/$kit_lib" "$kit/$kit_lib"
    ln -s "$PDK_ROOT/$kit_spice" "$kit/$kit_spice"
    ln -s "$PDK_ROOT/sky130A/libs.tech/combined" "$kit/sky130A/libs.tech/combined"
    if [ -d "$PDK_ROOT/sky130A/.config" ]; then ln -s "$PDK_ROOT/sky130A/.config" "$kit/sky130A/.config"; fi
}

# Replaces entry 1 of index_N in clkinv_8's first cell_rise or cell_fall
# table, the first index that the reader takes
edit_first_index() {
    local kit=$1 index=$2 value=$3
    rm "$kit/$kit_lib"
    awk -v cell="$cell" -v index_name="$index" -v value="$value" '
        $0 ~ "cell \\(\"" cell "\"\\)" { inside = 1 }
        inside && $0 ~ /cell_(rise|fall) *\(/ { table = 1 }
        table && !done && $0 ~ index_name "\\(" {
            sub(/"[^,"]*/, "\"" value)
            done = 1
        }
        { print }' "$PDK_ROOT/$kit_lib" > "$kit/$kit_lib"
    cmp -s "$PDK_ROOT/$kit_lib" "$kit/$kit_lib" && { echo "robustness: no $index was edited" >&2; exit 1; }
}

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

snapshot() {
    (cd "$1" && find build \( -path build/run -o -path build/robustness -o -path build/cmake \) -prune -o -type f \
        -print 2>/dev/null | sort | while read -r file; do
        printf '%s %s\n' "$(md5sum < "$file" | cut -c1-32)" "$file"
    done)
}

# A cache entry counts as one item, its key shown as KEY
entries() {
    sed -E 's|^(build/cache/(aside/)?[0-9a-f]{64}(\.[0-9]+)?)/.*|\1|' | sort -u |
        sed -E 's|[0-9a-f]{64}|KEY|' | sort | uniq -c |
        awk '{ print ($1 > 1 ? $2 " (" $1 " entries)" : $2) }' | paste -sd, - | sed 's/,/, /g'
}

# What a command left under build/, against the snapshot taken before it
left_on_disk() {
    local before=$1 after=$2 added changed removed text=""
    added=$(join -v2 -1 2 -2 2 <(sort -k2 "$before") <(sort -k2 "$after") | awk '{print $1}' | entries)
    removed=$(join -v1 -1 2 -2 2 <(sort -k2 "$before") <(sort -k2 "$after") | awk '{print $1}' | entries)
    changed=$(join -1 2 -2 2 <(sort -k2 "$before") <(sort -k2 "$after") | awk '$2 != $3 {print $1}' | entries)
    [ -n "$added" ] && text+="added: $added. "
    [ -n "$changed" ] && text+="changed: $changed. "
    [ -n "$removed" ] && text+="removed: $removed. "
    [ -n "$text" ] || text="nothing changed under build/."
    printf '%s' "$text"
}

# add_row NAME INPUT ROOT SHOWN STATUS SECONDS : the table row of a command
# whose output stands in NAME.stdout and NAME.stderr and whose snapshot before
# it stands in NAME.before
add_row() {
    local name=$1 input=$2 root=$3 shown=$4 status=$5 elapsed=$6
    local before=$work/$name.before after=$work/$name.after log=$work/$name.stderr message
    snapshot "$root" > "$after"
    message=$(grep -v -E '^keld run: (pass [0-9]+: |step study: )?decks ' "$log" | sed "s|$work/||g; s|$project/||g" |
              paste -sd'\n' - | sed 's/|/\\|/g' | awk 'BEGIN { ORS = "<br>" } { print }' | sed 's/<br>$//')
    [ -n "$message" ] || message="(none on standard error; last line of standard output: $(tail -n 1 "$work/$name.stdout" |
                                  sed "s|$work/||g; s|$project/||g" | sed 's/|/\\|/g'))"
    message=$(printf '%s' "$message" | sed -E 's|[0-9a-f]{64}|KEY|g')
    printf '| %s | %s | `%s` | %s | %s s | %s | %s |\n' "$name" "$input" "$shown" "$status" "$elapsed" "$message" \
        "$(left_on_disk "$before" "$after")" >> "$rows"
}

# run_case NAME INPUT ROOT SHOWN COMMAND... : runs COMMAND in ROOT and adds a
# table row that gives the command as SHOWN
run_case() {
    local name=$1 input=$2 root=$3 shown=$4
    shift 4
    local start status
    snapshot "$root" > "$work/$name.before"
    start=$(date +%s)
    (cd "$root" && "$@") > "$work/$name.stdout" 2> "$work/$name.stderr"
    status=$?
    add_row "$name" "$input" "$root" "$shown" "$status" $(( $(date +%s) - start ))
}

# Text added to the last column of the last row
note_row() {
    NOTE=${1//|/\\|} awk '
        NR > 1 { print previous }
        { previous = $0 }
        END {
            sub(/ *\|$/, "", previous)
            print previous " " ENVIRON["NOTE"] " |"
        }' "$rows" > "$rows.new" && mv "$rows.new" "$rows"
}

# A row of a case that could not run, which fails the script
not_run() {
    local name=$1 input=$2 shown=$3 reason=$4
    printf '| %s | %s | `%s` | not run | - | %s | the case did not run, so nothing is judged. |\n' \
        "$name" "$input" "$shown" "${reason//|/\\|}" >> "$rows"
    unrun+=("$name")
}

characterise=("$keld" characterise --corners "$corner" --passes 0 -j "$jobs")
shown="keld characterise --corners $corner --passes 0"

# base: a good run of the whole (one-cell) library at the corner
base=$work/base
make_root "$base"
run_case base "library.toml with clkinv_8 at $corner" "$base" "$shown" "${characterise[@]}"
base_lib=$base/build/liberty/keld__$corner.lib

# the arc deck entry holding point 0 of the first deck of A-Y
first_entry() {
    grep -l "arc deck $corner/clkinv_8/A-Y/pass0/deck0\$" "$1"/build/cache/*/deck.sp | head -1 | xargs dirname
}

# 1 to 3, 12: cache entries
cache_case() {
    local name=$1 input=$2 edit=$3 root=$work/$1 entry
    copy_root "$base" "$root"
    entry=$(first_entry "$root")
    (cd "$entry" && eval "$edit")
    run_case "$name" "$input" "$root" "$shown" "${characterise[@]}"
    if cmp -s "$base_lib" "$root/build/liberty/keld__$corner.lib"; then
        sed -i '$ s/ |$/ The Liberty is identical to the base run'"'"'s. |/' "$rows"
    else
        sed -i '$ s/ |$/ The Liberty differs from the base run'"'"'s. |/' "$rows"
    fi
}
cache_case 1-changed-delay "first delay_s in lines.txt: 1 made 9 in its leading digit" \
    "sed -i '1 s/delay_s=1/delay_s=9/' lines.txt"
cache_case 2-negative-delay "first delay_s in lines.txt made negative" \
    "sed -i '1 s/delay_s=/delay_s=-/' lines.txt"
cache_case 3-no-deck-or-log "deck.sp and ngspice.log deleted from the entry" "rm deck.sp ngspice.log"
cache_case 12-settle-in-entry "first settle_v set to 0.5 in lines.txt and ngspice.log, digest.txt rewritten to match" \
    "sed -i '0,/settle_v=[^ ]*/s//settle_v=0.5/' lines.txt ngspice.log && printf 'sha256 %s\n' \"\$(sha256sum < lines.txt | cut -c1-64)\" > digest.txt"

# 4: a run refused by its value check, then a rerun with ngspice as it is
wrappers=$work/wrappers
mkdir -p "$wrappers/settle" "$wrappers/cap_fails"
cat > "$wrappers/settle/ngspice" <<EOF
#!/bin/sh
# deliberate bad input: the first settle_v of an arc deck's log set to 0.5 V
"$real_ngspice" "\$@"
status=\$?
if [ "\$1" = "-b" ] && [ -f ngspice.log ] && grep -q "arc deck" deck.sp; then
    sed -i '0,/settle_v=[^ ]*/s//settle_v=0.5/' ngspice.log
fi
exit \$status
EOF
cat > "$wrappers/cap_fails/ngspice" <<EOF
#!/bin/sh
# deliberate bad input: every capacitance deck fails at once, the others run
if [ "\$1" = "-b" ] && [ -f deck.sp ] && grep -q "pin capacitance deck" deck.sp; then
    echo "Error: capacitance deck refused by the robustness wrapper" > ngspice.log
    exit 1
fi
exec "$real_ngspice" "\$@"
EOF
chmod +x "$wrappers/settle/ngspice" "$wrappers/cap_fails/ngspice"

make_root "$work/4-refused-run"
run_case 4a-refused-run "fresh root; every arc deck's log given settle_v=0.5 by a wrapper on PATH" "$work/4-refused-run" \
    "PATH=WRAPPER:\$PATH $shown" env PATH="$wrappers/settle:$PATH" "${characterise[@]}"
run_case 4b-rerun "the same root, ngspice as it is" "$work/4-refused-run" "$shown" "${characterise[@]}"

# 5: negative load; 5b a failing deck among running ones
make_kit "$work/kit-negative-load"
edit_first_index "$work/kit-negative-load" index_2 -0.0005000000
copy_root "$base" "$work/5-negative-load"
run_case 5-negative-load "copied PDK_ROOT, clkinv_8's first index_2 entry -0.0005" "$work/5-negative-load" \
    "PDK_ROOT=COPY $shown" env PDK_ROOT="$work/kit-negative-load" "${characterise[@]}"
make_root "$work/5b-failing-deck"
run_case 5b-failing-deck "fresh root; every capacitance deck fails at once by a wrapper on PATH" \
    "$work/5b-failing-deck" "PATH=WRAPPER:\$PATH $shown" env PATH="$wrappers/cap_fails:$PATH" "${characterise[@]}"

# 6: zero and negative slew
for slew in 0 -0.0100000000; do
    name=6-slew-$slew
    make_kit "$work/kit-$name"
    edit_first_index "$work/kit-$name" index_1 "$slew"
    copy_root "$base" "$work/$name"
    run_case "$name" "copied PDK_ROOT, clkinv_8's first index_1 entry $slew" "$work/$name" \
        "PDK_ROOT=COPY $shown" env PDK_ROOT="$work/kit-$name" "${characterise[@]}"
done

# 7: one pfet made an nfet, fresh corner
make_kit "$work/kit-nfet"
rm "$work/kit-nfet/$kit_spice"
awk -v cell="$cell" '
    $1 == ".subckt" { inside = ($2 == cell) }
    inside && $1 == "X0" { sub(/sky130_fd_pr__pfet_01v8_hvt/, "sky130_fd_pr__nfet_01v8") }
    { print }' "$PDK_ROOT/$kit_spice" > "$work/kit-nfet/$kit_spice"
copy_root "$base" "$work/7-pfet-as-nfet"
run_case 7-pfet-as-nfet "copied PDK_ROOT, X0 of clkinv_8 made sky130_fd_pr__nfet_01v8" "$work/7-pfet-as-nfet" \
    "PDK_ROOT=COPY $shown" env PDK_ROOT="$work/kit-nfet" "${characterise[@]}"

# 8: a subset after another subset
copy_root "$base" "$work/8-subsets"
sed -i "s/^cells = .*/cells = [\"$cell\", \"sky130_fd_sc_hd__nand2_2\", \"sky130_fd_sc_hd__o21ai_1\"]/" \
    "$work/8-subsets/library.toml"
run_case 8a-subset-nand2_2 "library.cells lists clkinv_8, nand2_2 and o21ai_1" "$work/8-subsets" \
    "keld characterise --cells nand2_2 --corners $corner --passes 0" "$keld" characterise --cells nand2_2 --corners "$corner" --passes 0 -j "$jobs"
run_case 8b-subset-o21ai_1 "the same root, after 8a" "$work/8-subsets" \
    "keld characterise --cells o21ai_1 --corners $corner --passes 0" "$keld" characterise --cells o21ai_1 --corners "$corner" --passes 0 -j "$jobs"

# 9: the unit tests of the configuration, which read a copy that adds nand2_2
run_case 9-nand2_2-listed "tests/cases/library_config/nand2_2_added.toml" "$project" \
    "keld_tests --gtest_filter=LibraryConfig*" "$tests" --gtest_brief=1 "--gtest_filter=LibraryConfig*"

# 10: a folder where a netlist is written; the set clkinv_8 writes its own
copy_root "$base" "$work/10-folder-netlist"
mkdir -p "$work/10-folder-netlist/build/liberty/clkinv_8/netlists/$corner/$cell.sp"
run_case 10-folder-netlist "a folder at build/liberty/clkinv_8/netlists/$corner/$cell.sp" "$work/10-folder-netlist" \
    "keld netlists --cells clkinv_8 --corners $corner" "$keld" netlists --cells clkinv_8 --corners "$corner"

# 11: a kit that is not on this machine
copy_root "$base" "$work/11-nokit"
sed -i 's/^kit .*/kit        = "nokit"/' "$work/11-nokit/library.toml"
run_case 11-nokit 'library.toml with kit = "nokit"' "$work/11-nokit" "$shown" "${characterise[@]}"

# ---------------------------------------------------------------------------
# Runs that own their files and stop cleanly
# ---------------------------------------------------------------------------
# shellcheck source=scripts/robustness_runs.sh
source "$project/scripts/robustness_runs.sh"

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

{
    echo "# Robustness of keld against bad inputs"
    echo
    echo "Generated by scripts/robustness.sh (\`make robustness\`), which ran every case below with the built keld"
    echo "and $("$real_ngspice" -v 2>/dev/null | grep -m1 -o 'ngspice-[0-9.]*') on $(date -u +%Y-%m-%d) at commit"
    echo "$(git -C "$project" rev-parse --short HEAD 2>/dev/null || echo unknown)$(git -C "$project" diff --quiet 2>/dev/null || echo ' with uncommitted changes'), $jobs workers."
    echo
    echo "Each case runs in its own copy of a project root under build/robustness whose library.toml holds"
    echo "clkinv_8 at $corner, so the cache cases start from the base run's entries. The message column holds"
    echo "every line that the command printed on standard error except progress lines, with the work folder's"
    echo "path left out. The last column lists what the command added, changed or removed under the root's build"
    echo "folder, a cache entry counted once (build/run, the workers' scratch folders, and build/cmake are not"
    echo "counted). The time is the command's wall time. KEY stands for a cache key, WRAPPER for the folder of the"
    echo "ngspice wrapper that the case names, and COPY for the copied kit."
    echo
    echo "The cases whose names begin with r check that a run owns its files and stops cleanly. Each runs as a new"
    echo "user would, with the real ngspice on clkinv_8 at one corner. In r1, a run of the whole library at"
    echo "$aged_corner is followed by a run of clkinv_8 alone as a set, after Kv has been tripled in the root's"
    echo "own copy of the parameter file. In r2 and r3, a run in a copy of the base root without its cache is stopped"
    echo "once an ngspice of a deck is running, by SIGTERM to keld and by SIGINT to the process group that setsid"
    echo "gave it. In r4, the script holds build/run/.lock with flock while keld runs. r5 and r6 rename the gate of"
    echo "X0 and the drain of X3 of clkinv_8 in a copied kit, r7 adds a corner at 999 C, and r8 runs without -j on"
    echo "the last two cores that the script may run on, under taskset. r9 maps a committed Liberty sample with"
    echo "scripts/map_design.sh and then a garbled Liberty into the same folder. r10 runs with the root's build"
    echo "folder bound read-only over itself in a mount namespace of its own (unshare -m). Waits are counted in"
    echo "polls 0.1 s apart, at most $stop_polls for a deck's ngspice to start, $end_polls for keld to end after the signal"
    echo "and $leftover_polls for its ngspice to end."
    echo
    echo "The text after the list of what was left gives what the case checks beyond it. A file replaced and put"
    echo "back has its earlier bytes under a new inode, so the inode of the netlist is compared as well. COUNTER"
    echo "stands for the folder of an ngspice wrapper that runs ngspice as it is and counts its batch runs, and"
    echo "READ_ONLY for a script that binds the root's build folder read-only over itself and then runs keld. A case"
    echo "that could not run says so in its row with the reason, and the script then fails."
    echo
    echo "The cases are given in the table below in the order in which they ran."
    echo
    echo "| Case | Input | Command | Exit | Time | Message | Left on disk |"
    echo "|---|---|---|---|---|---|---|"
    cat "$rows"
} > "$report"
echo "wrote $report"
if [ "${#unrun[@]}" -gt 0 ]; then
    echo "robustness: cases that could not run: ${unrun[*]}" >&2
    exit 1
fi
