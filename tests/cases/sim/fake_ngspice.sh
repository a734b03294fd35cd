#!/bin/sh
# ---------------------------------------------------------------------------
# fake_ngspice.sh  Stand-in for ngspice in the runner tests
# ---------------------------------------------------------------------------
here=$(cd "$(dirname "$0")" && pwd)

# Version query
case "$1" in
    -v|--version)
        echo "******"
        echo "** ngspice-45 : runner test stand-in"
        echo "******"
        exit 0 ;;
esac

# Batch run: -b [-o LOG] DECK
if [ "$1" != "-b" ]; then
    echo "Error: expected -b"
    exit 1
fi
shift
log=
if [ "$1" = "-o" ]; then
    log=$2
    shift 2
fi
deck=$1
if [ ! -f "$deck" ]; then
    echo "Error: no deck file '$deck'"
    exit 1
fi
if [ -n "$log" ]; then
    exec > "$log"
fi

# Call counter
if [ -n "$KELD_FAKE_NGSPICE_CALLS" ]; then
    echo "$deck" >> "$KELD_FAKE_NGSPICE_CALLS"
fi

# One OpenMP thread
if [ "$OMP_NUM_THREADS" != "1" ]; then
    echo "Error: OMP_NUM_THREADS is '$OMP_NUM_THREADS', not 1"
fi

# Deck comments choose the output
status=0
signal=
while IFS= read -r line; do
    case "$line" in
        "* fake-log: "*)    cat "$here/${line#\* fake-log: }" ;;
        "* fake-echo: "*)   printf '%s\n' "${line#\* fake-echo: }" ;;
        "* fake-exit: "*)   status=${line#\* fake-exit: } ;;
        "* fake-signal: "*) signal=${line#\* fake-signal: } ;;
        "* fake-stderr: "*) printf '%s\n' "${line#\* fake-stderr: }" >&2 ;;
        "* fake-sleep: "*)  sleep "${line#\* fake-sleep: }" ;;
        "* fake-touch: "*)  : > "${line#\* fake-touch: }" ;;
    esac
done < "$deck"

if [ -n "$signal" ]; then
    kill -s "$signal" $$
fi
exit "$status"
