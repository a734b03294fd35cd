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
# plus the cells given. library.cells may span several lines.
make_root() {
    local root=$1 extra=${2:-}
    mkdir -p "$root"
    ln -s "$project/decks" "$root/decks"
    ln -s "$project/params" "$root/params"
    awk -v cells="\"$cell\"$extra" -v sample_cells="\"$cell\"" -v corners="\"$corner\"" '
        open            { open = ($0 !~ /\]/); next }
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

# 10: a folder where a netlist is written
copy_root "$base" "$work/10-folder-netlist"
rm "$work/10-folder-netlist/build/netlists/$corner/$cell.sp"
mkdir "$work/10-folder-netlist/build/netlists/$corner/$cell.sp"
run_case 10-folder-netlist "a folder at build/netlists/$corner/$cell.sp" "$work/10-folder-netlist" \
    "keld netlists --cells clkinv_8 --corners $corner" "$keld" netlists --cells clkinv_8 --corners "$corner"

# 11: a kit that is not on this machine
copy_root "$base" "$work/11-nokit"
sed -i 's/^kit .*/kit        = "nokit"/' "$work/11-nokit/library.toml"
run_case 11-nokit 'library.toml with kit = "nokit"' "$work/11-nokit" "$shown" "${characterise[@]}"

# ---------------------------------------------------------------------------
# Runs that own their files and stop cleanly
# ---------------------------------------------------------------------------

aged_corner=tt_125C_1v80_10y_dp50
stop_polls=600
end_polls=300
leftover_polls=20

# ngspice as it is, each call written down in the file that
# ROBUSTNESS_NGSPICE_RUNS names
mkdir -p "$wrappers/counting"
cat > "$wrappers/counting/ngspice" <<WRAPPER
#!/bin/sh
echo "\$PWD \$*" >> "\$ROBUSTNESS_NGSPICE_RUNS"
exec "$real_ngspice" "\$@"
WRAPPER
chmod +x "$wrappers/counting/ngspice"

# Batch runs (-b) that the counting wrapper saw in case NAME
ngspice_runs() {
    local count
    count=$(grep -c -e ' -b ' "$work/$1.ngspice" 2> /dev/null)
    printf '%s' "${count:-0}"
}

inode() { stat -c %i "$1" 2> /dev/null || printf 'none'; }

# Whether FILE still holds the bytes saved in SAVED, and under which inode
kept_note() {
    local file=$1 saved=$2 inode_before=$3 shown_path=${1#"$work"/*/}
    if [ ! -f "$file" ]; then
        printf '%s is gone.' "$shown_path"
    elif ! cmp -s "$saved" "$file"; then
        printf '%s holds other bytes than before.' "$shown_path"
    elif [ "$(inode "$file")" = "$inode_before" ]; then
        printf '%s kept its bytes and its inode.' "$shown_path"
    else
        printf '%s holds its earlier bytes under a new inode, so it was replaced and put back.' "$shown_path"
    fi
}

# ΔVth of X0 in an aged netlist, in mV
x0_shift() {
    [ -f "$1" ] || { printf 'none (no file)'; return; }
    awk '$1 == "*" && $2 == "X0" && !found { printf "%.1f mV", $4 * 1000; found = 1 }
         END { if (!found) printf "none (no X0 line)" }' "$1"
}

# State letter of a process, empty once it is gone
process_state() { ps -o stat= -p "$1" 2> /dev/null | cut -c1; }

# ngspice runs working in FOLDER, only children of PARENT when given
ngspice_in() {
    local folder=$1 parent=${2:-} found pid cwd
    if [ -n "$parent" ]; then found=$(pgrep -x -P "$parent" ngspice); else found=$(pgrep -x ngspice); fi
    for pid in $found; do
        cwd=$(readlink "/proc/$pid/cwd" 2> /dev/null) || continue
        [ "$(process_state "$pid")" = Z ] && continue
        case $cwd in "$folder"/*) echo "$pid" ;; esac
    done
}

# r1: a set's netlists beside its Liberty, the library's left as they are
r1_root=$work/r1-set-netlists
make_root "$r1_root"
own_params "$r1_root"
run_case r1a-library-aged "library.toml with clkinv_8, the parameter folder copied into the root" "$r1_root" \
    "keld characterise --corners $aged_corner --passes 0" "$keld" characterise --corners "$aged_corner" --passes 0 -j "$jobs"
library_netlist=$r1_root/build/netlists/$aged_corner/$cell.sp
set_netlist=$r1_root/build/liberty/clkinv_8/netlists/$aged_corner/$cell.sp
r1_shown="keld characterise --cells clkinv_8 --corners $aged_corner --passes 0"
r1_input="the same root after r1a, Kv of n = 0.16 in its params/nbti_assumed.toml tripled (3.01e-3 to 9.03e-3)"
sed -i 's/^"0.16" = { value = 3.01e-3,/"0.16" = { value = 9.03e-3,/' "$r1_root/params/nbti_assumed.toml"
if ! grep -q '^"0.16" = { value = 9.03e-3,' "$r1_root/params/nbti_assumed.toml"; then
    not_run r1b-set-netlists "$r1_input" "$r1_shown" "Kv of n = 0.16 was not found at 3.01e-3 in the copied parameter file."
elif [ ! -f "$library_netlist" ]; then
    not_run r1b-set-netlists "$r1_input" "$r1_shown" "r1a wrote no library netlist, so there is nothing to keep."
else
    cp "$library_netlist" "$work/r1b-set-netlists.library_netlist"
    library_inode=$(inode "$library_netlist")
    run_case r1b-set-netlists "$r1_input" "$r1_root" "$r1_shown" \
        "$keld" characterise --cells clkinv_8 --corners "$aged_corner" --passes 0 -j "$jobs"
    note_row "$(kept_note "$library_netlist" "$work/r1b-set-netlists.library_netlist" "$library_inode") Its X0 ΔVth is $(x0_shift "$library_netlist"), and that of the set's netlist ${set_netlist#"$r1_root"/} is $(x0_shift "$set_netlist")."
fi

# r2, r3: a stop signal once a deck's ngspice runs, in a copy of the base
# root without its cache so that the decks run
stop_case() {
    local name=$1 signal=$2 input=$3 shown=$4 root=$work/$1
    local pid start status poll state seen="" left="" folders="" ended="" runs netlist netlist_inode pid_seen
    copy_root "$base" "$root"
    rm -rf "$root/build/cache"
    runs=$(realpath "$root")/build/run
    netlist=$root/build/netlists/$corner/$cell.sp
    cp "$netlist" "$work/$name.netlist"
    netlist_inode=$(inode "$netlist")
    snapshot "$root" > "$work/$name.before"
    start=$(date +%s)

    # A shell without job control may start a background command with SIGINT
    # ignored, so the default is set again, as at a terminal
    if [ "$signal" = INT ]; then
        (cd "$root" && exec env --default-signal=INT setsid "${characterise[@]}") \
            > "$work/$name.stdout" 2> "$work/$name.stderr" &
    else
        (cd "$root" && exec env --default-signal=INT "${characterise[@]}") \
            > "$work/$name.stdout" 2> "$work/$name.stderr" &
    fi
    pid=$!

    # Wait for a deck's ngspice
    for (( poll = 0; poll < stop_polls; poll++ )); do
        seen=$(ngspice_in "$runs" "$pid")
        [ -n "$seen" ] && break
        state=$(process_state "$pid")
        [ -n "$state" ] && [ "$state" != Z ] || break
        sleep 0.1
    done
    if [ -z "$seen" ]; then
        kill -KILL "$pid" 2> /dev/null
        wait "$pid"
        status=$?
        not_run "$name" "$input" "$shown" "no ngspice of a deck was seen under build/run in $poll polls (keld exit status $status, standard error: $(head -n 3 "$work/$name.stderr" | sed "s|$work/||g" | paste -sd' ' -))."
        return
    fi
    for pid_seen in $seen; do
        folders+="${folders:+, }build/run/$(basename "$(readlink "/proc/$pid_seen/cwd" 2> /dev/null)")"
    done

    # Signal
    if [ "$signal" = INT ]; then
        if [ "$(ps -o pgid= -p "$pid" | tr -d ' ')" != "$pid" ]; then
            kill -KILL "$pid" 2> /dev/null
            wait "$pid"
            not_run "$name" "$input" "$shown" "keld did not lead a process group of its own under setsid."
            return
        fi
        kill -INT -- "-$pid"
    else
        kill -TERM "$pid"
    fi

    # Its end, then any ngspice left in the root
    for (( poll = 0; poll < end_polls; poll++ )); do
        state=$(process_state "$pid")
        if [ -z "$state" ] || [ "$state" = Z ]; then ended=yes; break; fi
        sleep 0.1
    done
    [ -n "$ended" ] || kill -KILL "$pid" 2> /dev/null
    wait "$pid"
    status=$?
    for (( poll = 0; poll < leftover_polls; poll++ )); do
        left=$(ngspice_in "$(realpath "$root")")
        [ -z "$left" ] && break
        sleep 0.1
    done
    add_row "$name" "$input" "$root" "$shown" "$status" $(( $(date +%s) - start ))

    note_row "When SIG$signal was sent, $(echo "$seen" | wc -w) ngspice run(s) that keld started were running ($folders)."
    [ -n "$ended" ] || note_row "keld had not ended $end_polls polls after the signal, so the script killed it."
    if [ -n "$left" ]; then
        note_row "After keld ended, $(echo "$left" | wc -w) ngspice run(s) were still running in the root after $leftover_polls polls, so the script killed them."
        for pid_seen in $left; do kill -KILL "$pid_seen" 2> /dev/null; done
    else
        note_row "After keld ended, no ngspice was running in the root."
    fi
    note_row "$(kept_note "$netlist" "$work/$name.netlist" "$netlist_inode")"
}
stop_case r2-sigterm TERM "copy of the base root without build/cache, SIGTERM to keld once a deck's ngspice runs" \
    "$shown"
stop_case r3-sigint INT "copy of the base root without build/cache, SIGINT to keld's process group once a deck's ngspice runs" \
    "setsid $shown"

# r4: a run while the lock is held, as by a run under way
lock_root=$work/r4-held-lock
copy_root "$base" "$lock_root"
mkdir -p "$lock_root/build/run"
lock_netlist=$lock_root/build/netlists/$corner/$cell.sp
cp "$lock_netlist" "$work/r4-held-lock.netlist"
lock_inode=$(inode "$lock_netlist")
exec {lock_descriptor}>> "$lock_root/build/run/.lock"
if flock -n "$lock_descriptor"; then
    run_case r4-held-lock "copy of the base root, build/run/.lock held by the script with flock" "$lock_root" \
        "$shown" "${characterise[@]}"
    note_row "$(kept_note "$lock_netlist" "$work/r4-held-lock.netlist" "$lock_inode")"
    flock -u "$lock_descriptor"
else
    not_run r4-held-lock "copy of the base root, build/run/.lock held by the script with flock" "$shown" \
        "the script could not take build/run/.lock with flock."
fi
exec {lock_descriptor}>&-

# r5, r6: one net of clkinv_8 renamed in a copied kit, fresh corner
rename_net() {
    local kit=$1 device=$2 field=$3 net=$4
    make_kit "$kit"
    rm "$kit/$kit_spice"
    awk -v cell="$cell" -v device="$device" -v field="$field" -v net="$net" '
        $1 == ".subckt" { inside = ($2 == cell) }
        inside && $1 == device { $field = net }
        { print }' "$PDK_ROOT/$kit_spice" > "$kit/$kit_spice"
    cmp -s "$PDK_ROOT/$kit_spice" "$kit/$kit_spice" && { echo "robustness: no net of $device was renamed" >&2; exit 1; }
}
counted_shown="PATH=COUNTER:\$PATH PDK_ROOT=COPY $shown"

rename_net "$work/kit-gate" X0 3 A_open
copy_root "$base" "$work/r5-floating-gate"
run_case r5-floating-gate "copied PDK_ROOT, the gate of X0 of clkinv_8 on a net A_open of its own" \
    "$work/r5-floating-gate" "$counted_shown" env ROBUSTNESS_NGSPICE_RUNS="$work/r5-floating-gate.ngspice" \
    PATH="$wrappers/counting:$PATH" PDK_ROOT="$work/kit-gate" "${characterise[@]}"
note_row "ngspice runs started: $(ngspice_runs r5-floating-gate)."

rename_net "$work/kit-drain" X3 2 Y_open
copy_root "$base" "$work/r6-dangling-drain"
run_case r6-dangling-drain "copied PDK_ROOT, the drain of X3 of clkinv_8 on a net Y_open of its own" \
    "$work/r6-dangling-drain" "$counted_shown" env ROBUSTNESS_NGSPICE_RUNS="$work/r6-dangling-drain.ngspice" \
    PATH="$wrappers/counting:$PATH" PDK_ROOT="$work/kit-drain" "${characterise[@]}"
note_row "ngspice runs started: $(ngspice_runs r6-dangling-drain)."
header_kit=$(grep -m1 -o 'written from the kit netlist [^ ,]*' "$base_lib" | sed 's/^written from the kit netlist //')
header_sum=$(grep -A1 'written from the kit netlist' "$base_lib" | grep -m1 -o 'SHA-256 [0-9a-f]\{64\}' | cut -c9-)
if [ -z "$header_kit" ] || [ -z "$header_sum" ]; then
    note_row "The base run's Liberty header does not name the kit netlist and its SHA-256."
elif [ "$header_kit" = "$PDK_ROOT/$kit_spice" ] && [ "$header_sum" = "$(sha256sum < "$PDK_ROOT/$kit_spice" | cut -c1-64)" ]; then
    note_row "The base run's Liberty header names the kit netlist PDK_ROOT/$kit_spice and a SHA-256 that equals the file's."
else
    note_row "The base run's Liberty header names the kit netlist ${header_kit/#$PDK_ROOT/PDK_ROOT} with a SHA-256 that is not the file's (${header_sum:0:12}...)."
fi

# r7: a corner that the device models refuse
hot_root=$work/r7-hot-corner
copy_root "$base" "$hot_root"
printf '\n[[corner]]\nname          = "tt_999C_1v80"\ntemperature_c = 999\n' >> "$hot_root/library.toml"
(cd "$hot_root" && find build -type d | sort) > "$work/r7-hot-corner.folders"
run_case r7-hot-corner "library.toml with an added corner tt_999C_1v80 at 999 C" "$hot_root" \
    "PATH=COUNTER:\$PATH keld characterise --corners tt_999C_1v80 --passes 0" \
    env ROBUSTNESS_NGSPICE_RUNS="$work/r7-hot-corner.ngspice" PATH="$wrappers/counting:$PATH" \
    "$keld" characterise --corners tt_999C_1v80 --passes 0 -j "$jobs"
made=$(cd "$hot_root" && find build -type d | sort | comm -13 "$work/r7-hot-corner.folders" - | paste -sd, - | sed 's/,/, /g')
note_row "Folders made under build/: ${made:-none}. ngspice runs started: $(ngspice_runs r7-hot-corner)."

# r8: workers from the cores that the process may run on
allowed_cores() {
    local part
    for part in $(awk '/^Cpus_allowed_list:/ { gsub(",", " ", $2); print $2 }' /proc/self/status); do
        if [[ $part == *-* ]]; then seq "${part%-*}" "${part#*-}"; else echo "$part"; fi
    done
}
mapfile -t cores < <(allowed_cores)
if [ "${#cores[@]}" -lt 2 ]; then
    not_run r8-two-cores "fresh root, keld limited to two cores" "taskset -c A,B keld characterise --corners $corner --passes 0" \
        "the script may run on ${#cores[@]} core(s) only (nproc: $(nproc)), and the case needs two."
else
    pair=${cores[-2]},${cores[-1]}
    make_root "$work/r8-two-cores"
    run_case r8-two-cores "fresh root, keld limited to cores $pair of the $(nproc) that nproc counts" "$work/r8-two-cores" \
        "taskset -c $pair keld characterise --corners $corner --passes 0" \
        taskset -c "$pair" "$keld" characterise --corners "$corner" --passes 0
    cost=$work/r8-two-cores/build/reports/cost.md
    workers=$(grep -o 'had [0-9]* workers' "$cost" 2> /dev/null | grep -o '[0-9]*')
    if [ -n "$workers" ]; then
        note_row "build/reports/cost.md states $workers workers."
    else
        note_row "build/reports/cost.md is missing or states no worker count."
    fi
fi

# r9: a failed mapping into a folder that an earlier mapping filled
top_netlists() { (cd "$1" 2> /dev/null && compgen -G '*.v' | sort | paste -sd, - | sed 's/,/, /g'); }
map_root=$work/r9-stale-map
map_folder=build/map/clkinv_8
sample_lib=liberty/clkinv_8/keld__tt_125C_1v80.lib
garbled_lib=tests/cases/map/garbled.lib
mkdir -p "$map_root"
run_case r9a-map-sample "committed $sample_lib" "$map_root" "scripts/map_design.sh $sample_lib $map_folder" \
    "$project/scripts/map_design.sh" "$project/$sample_lib" "$map_folder"
mapped=$(top_netlists "$map_root/$map_folder")
note_row "Mapped netlists at the top of $map_folder: ${mapped:-none}."
if [ -z "$mapped" ]; then
    not_run r9b-stale-map "$garbled_lib into the folder of r9a" "scripts/map_design.sh $garbled_lib $map_folder" \
        "r9a left no mapped netlist, so no earlier netlist stands in the folder."
else
    run_case r9b-stale-map "$garbled_lib into the folder of r9a" "$map_root" \
        "scripts/map_design.sh $garbled_lib $map_folder" "$project/scripts/map_design.sh" "$project/$garbled_lib" "$map_folder"
    left=$(top_netlists "$map_root/$map_folder")
    note_row "Mapped netlists at the top of $map_folder: ${left:-none}."
fi

# r10: a build folder that cannot be written. The mount is made in a mount
# namespace of its own, so that no other process sees it.
cat > "$wrappers/read_only_build" <<'WRAPPER'
#!/bin/sh
mount --bind build build || { echo "robustness: mount --bind build build failed" >&2; exit 125; }
mount -o remount,bind,ro build || { echo "robustness: mount -o remount,bind,ro build failed" >&2; exit 125; }
if touch build/.robustness_probe 2> /dev/null; then
    rm -f build/.robustness_probe
    echo "robustness: build is still writable after the read-only remount" >&2
    exit 125
fi
exec "$@"
WRAPPER
chmod +x "$wrappers/read_only_build"
read_only_root=$work/r10-read-only-build
read_only_input="copy of the base root, its build folder bound read-only over itself in a mount namespace of its own"
read_only_shown="unshare -m READ_ONLY $shown"
copy_root "$base" "$read_only_root"
if ! mount_check=$(cd "$read_only_root" && unshare -m "$wrappers/read_only_build" true 2>&1); then
    not_run r10-read-only-build "$read_only_input" "$read_only_shown" \
        "unshare -m or the read-only bind mount failed here: $(printf '%s' "$mount_check" | paste -sd' ' -)"
else
    run_case r10-read-only-build "$read_only_input" "$read_only_root" "$read_only_shown" \
        unshare -m "$wrappers/read_only_build" "${characterise[@]}"
    if grep -q -E '^(unshare|mount|robustness):' "$work/r10-read-only-build.stderr"; then
        note_row "The read-only mount failed in this run, so keld did not run and the case is not judged."
        unrun+=(r10-read-only-build)
    else
        note_row "First line on standard error: $(head -n 1 "$work/r10-read-only-build.stderr" | sed "s|$work/||g; s|$project/||g")"
    fi
fi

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
