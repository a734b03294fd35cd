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

# Batch run
if [ "$1" != "-b" ] || [ ! -f "$2" ]; then
    echo "Error: expected -b and a deck file"
    exit 1
fi

# Call counter
if [ -n "$KELD_FAKE_NGSPICE_CALLS" ]; then
    echo "$2" >> "$KELD_FAKE_NGSPICE_CALLS"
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
    esac
done < "$2"

if [ -n "$signal" ]; then
    kill -s "$signal" $$
fi
exit "$status"
