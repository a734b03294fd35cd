#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# copy_liberty.sh  Committed copy of a built Liberty set
# ---------------------------------------------------------------------------
# Usage: scripts/copy_liberty.sh BUILT_FOLDER COMMITTED_FOLDER "WRITER"
# Copies every keld__*.lib of BUILT_FOLDER into COMMITTED_FOLDER, each led by
# a comment naming this copy, the command that wrote the file (WRITER) and
# the KELD commit of the checkout at copy time.
set -euo pipefail

if [ $# -ne 3 ]; then
    echo "usage: $0 BUILT_FOLDER COMMITTED_FOLDER WRITER" >&2
    exit 2
fi
built=$1
committed=$2
writer=$3

shopt -s nullglob
files=("$built"/keld__*.lib)
if [ ${#files[@]} -eq 0 ]; then
    echo "copy_liberty: $built holds no keld__*.lib; run $writer first" >&2
    exit 1
fi

commit=$(git describe --always --dirty)
mkdir -p "$committed"
for file in "${files[@]}"; do
    name=$(basename "$file")
    written=$(date -u -r "$file" +%Y-%m-%dT%H:%M:%SZ)
    {
        printf '/*\n'
        printf ' * Committed sample, copied on purpose by make liberty-samples from\n'
        printf ' * %s, which %s wrote on %s\n' "$file" "$writer" "$written"
        printf ' * at KELD commit %s (git describe at copy time).\n' "$commit"
        printf ' * The sign-off'"'"'s rebuilt check compares it with the file that CI builds.\n'
        printf ' */\n'
        cat "$file"
    } > "$committed/$name.tmp"
    mv "$committed/$name.tmp" "$committed/$name"
    echo "copied $file to $committed/$name"
done
