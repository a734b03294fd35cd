# ---------------------------------------------------------------------------
# robustness_runs.sh  Robustness rows of runs that own their files
# ---------------------------------------------------------------------------
# Sourced by scripts/robustness.sh after its numbered cases, whose roots,
# helpers and base run these rows use.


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
elif [ "$header_kit" = "\$PDK_ROOT/$kit_spice" ] && [ "$header_sum" = "$(sha256sum < "$PDK_ROOT/$kit_spice" | cut -c1-64)" ]; then
    note_row "The base run's Liberty header names the kit netlist PDK_ROOT/$kit_spice and a SHA-256 that equals the file's."
else
    note_row "The base run's Liberty header names the kit netlist $header_kit with a SHA-256 that is not the file's (${header_sum:0:12}...)."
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
