#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# copy_report.sh  Committed copy of a built Markdown report
# ---------------------------------------------------------------------------
# Usage: scripts/copy_report.sh BUILT_REPORT COMMITTED_REPORT "TARGET"
# Copies the report and adds a last paragraph naming the make target that
# made the copy, the built file and the KELD commit at copy time.
set -euo pipefail

if [ $# -ne 3 ]; then
    echo "usage: $0 BUILT_REPORT COMMITTED_REPORT TARGET" >&2
    exit 2
fi
built=$1
committed=$2
target=$3

if [ ! -s "$built" ]; then
    echo "copy_report: $built is missing or empty; run $target first" >&2
    exit 1
fi

commit=$(git describe --always --dirty)
written=$(date -u -r "$built" +%Y-%m-%dT%H:%M:%SZ)
mkdir -p "$(dirname "$committed")"
{
    cat "$built"
    printf '\nThis committed copy was made on purpose by `%s` from %s, written on %s, at KELD commit %s (git describe at copy time).\n' \
        "$target" "$built" "$written" "$commit"
} > "$committed.tmp"
mv "$committed.tmp" "$committed"
echo "copied $built to $committed"
