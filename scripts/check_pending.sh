#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# check_pending.sh  Accuracy gates on the pending list
# ---------------------------------------------------------------------------
# Usage: scripts/check_pending.sh PENDING_FILE MAKEFILE
# An accuracy gate (the sign-off's arcs or reference items, or an own
# accuracy row) may not stand on the pending list. The one exception is a
# sign-off item whose reason starts with "tool:" and ends with "keld check
# NAME stands in", where the checks target of MAKEFILE runs keld check NAME.
# Exits 1 naming the first row that breaks this.
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 PENDING_FILE MAKEFILE" >&2
    exit 2
fi
pending=$1
makefile=$2
[ -r "$pending" ] || { echo "check_pending: cannot read $pending" >&2; exit 1; }
[ -r "$makefile" ] || { echo "check_pending: cannot read $makefile" >&2; exit 1; }

# commands of the checks target, up to the next blank line
checks=$(awk '/^checks:/ { on = 1; next } on && /^[[:space:]]*$/ { exit } on' "$makefile")
[ -n "$checks" ] || { echo "check_pending: $makefile has no checks target" >&2; exit 1; }

accuracy='^[^#[:space:]]*:(arcs|reference)([:[:space:]]|$)|^keld-own:accuracy'
rows=$(grep -E "$accuracy" "$pending" || true)
while read -r key reason; do
    [ -n "$key" ] || continue
    case $key in
        keld-own:*)
            echo "check_pending: an own accuracy row stands on the pending list: $key" >&2
            exit 1 ;;
    esac
    stand_in=$(printf '%s\n' "$reason" | sed -n 's/^tool:.* keld check \([a-z-]*\) stands in\.\{0,1\}$/\1/p')
    if [ -z "$stand_in" ]; then
        echo "check_pending: an accuracy gate stands on the pending list without a tool: reason and its stand-in: $key" >&2
        exit 1
    fi
    if ! printf '%s\n' "$checks" | grep -Eq "\\\$\(KELD\) check $stand_in( |$)"; then
        echo "check_pending: $key names keld check $stand_in, which make checks does not run" >&2
        exit 1
    fi
done <<< "$rows"
echo "check_pending: no accuracy gate stands on the list but its sign-off items with a stand-in"
