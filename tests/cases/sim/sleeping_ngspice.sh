#!/bin/sh
# ---------------------------------------------------------------------------
# sleeping_ngspice.sh  Stand-in for ngspice that never ends a deck
# ---------------------------------------------------------------------------
# Answers the version query and the temperature probe as ngspice would, and
# for any other deck writes its process id to $KELD_SLEEPER_PIDS and sleeps,
# so that a test can stop keld while its ngspice runs.

case "$1" in
    -v|--version)
        echo "** ngspice-45 : sleeping stand-in"
        exit 0 ;;
esac

# Batch run: -b -o LOG DECK
[ "$1" = "-b" ] && [ "$2" = "-o" ] || { echo "Error: expected -b -o LOG DECK"; exit 1; }
log=$3
deck=$4

# The probe prints its own echo lines, one corner after another
if head -n 1 "$deck" | grep -q '^\* KELD temperature probe'; then
    sed -n 's/^echo "\(KELD probe .*\)"$/\1/p' "$deck" > "$log"
    exit 0
fi

echo "$$" >> "${KELD_SLEEPER_PIDS:-/dev/null}"
exec sleep 600
