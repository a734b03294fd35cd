#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# read_derate_tcl.sh  Reads a derate Tcl file into OpenSTA
# ---------------------------------------------------------------------------
# Usage: scripts/read_derate_tcl.sh FRESH.lib DERATES.tcl
# Reads FRESH.lib, then sources DERATES.tcl, in sta -no_init. Fails when sta
# exits non-zero, when any line of its output holds "error" or "warning" in
# any case, or when the script does not reach its last line.
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 FRESH.lib DERATES.tcl" >&2
    exit 2
fi
liberty=$1
derates=$2

# Inputs and tool
for file in "$liberty" "$derates"; do
    if [ ! -f "$file" ] || [ ! -r "$file" ]; then
        echo "read_derate_tcl: $file is not a readable file" >&2
        exit 1
    fi
done
if ! command -v sta > /dev/null 2>&1; then
    echo "read_derate_tcl: sta is not on PATH" >&2
    exit 1
fi

# Reading script
# The paths reach Tcl through the environment, so that no character of a
# path is read as Tcl syntax.
folder=$(mktemp -d)
trap 'rm -rf "$folder"' EXIT
cat > "$folder/read.tcl" <<'TCL'
read_liberty $env(KELD_FRESH_LIBERTY)
source $env(KELD_DERATE_TCL)
puts "KELD derates read"
TCL

# Run and judge
status=0
output=$(KELD_FRESH_LIBERTY=$liberty KELD_DERATE_TCL=$derates \
         sta -no_init -no_splash -exit "$folder/read.tcl" 2>&1 < /dev/null) || status=$?
offending=$(grep -i -E 'error|warning' <<< "$output" || true)

if [ "$status" -ne 0 ] || [ -n "$offending" ] || ! grep -qx 'KELD derates read' <<< "$output"; then
    echo "read_derate_tcl: $derates with $liberty fails in OpenSTA (sta status $status)" >&2
    if [ -n "$offending" ]; then
        printf '%s\n' "$offending" >&2
    else
        printf '%s\n' "$output" >&2
    fi
    exit 1
fi
echo "read_derate_tcl: $derates read with $liberty, no error or warning"
