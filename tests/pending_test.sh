#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# pending_test.sh  Accuracy gates on the pending list, on tests/cases/pending
# ---------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

script=scripts/check_pending.sh
cases=tests/cases/pending
misses=0

expect() {
    local want=$1 pending=$2 makefile=$3 says=$4
    local out status
    out=$("$script" "$pending" "$makefile" 2>&1)
    status=$?
    if [ "$want" = pass ] && [ $status -ne 0 ]; then
        echo "MISS  $pending: exit $status, expected 0: $out"
        misses=$((misses + 1))
    elif [ "$want" = fail ] && [ $status -ne 1 ]; then
        echo "MISS  $pending: exit $status, expected 1: $out"
        misses=$((misses + 1))
    elif ! printf '%s\n' "$out" | grep -qF -- "$says"; then
        echo "MISS  $pending: the output does not say '$says': $out"
        misses=$((misses + 1))
    else
        echo "ok    $pending ($want)"
    fi
}

# Rows that may stand, and rows that may not
expect pass "$cases/none.txt" "$cases/Makefile.checks" "no accuracy gate stands"
expect pass "$cases/tool_stand_in.txt" "$cases/Makefile.checks" "no accuracy gate stands"
expect pass "$cases/tool_stand_in_period.txt" "$cases/Makefile.checks" "no accuracy gate stands"
expect fail "$cases/no_tool.txt" "$cases/Makefile.checks" "sky130_fd_sc_hd__clkinv_8"
expect fail "$cases/no_stand_in.txt" "$cases/Makefile.checks" "without a tool: reason and its stand-in"
expect fail "$cases/not_in_checks.txt" "$cases/Makefile.checks" "keld check derates, which make checks does not run"
expect fail "$cases/own_accuracy.txt" "$cases/Makefile.checks" "an own accuracy row"
expect fail "$cases/second_row_bad.txt" "$cases/Makefile.checks" "keld:reference"

# Inputs that cannot be read
expect fail "$cases/missing.txt" "$cases/Makefile.checks" "cannot read"
expect fail "$cases/tool_stand_in.txt" "$cases/no_checks.mk" "has no checks target"

# The project's own list
expect pass signoff/pending Makefile "no accuracy gate stands"

if [ $misses -ne 0 ]; then
    echo "pending_test: $misses cases missed"
    exit 1
fi
echo "pending_test: every case as expected"
