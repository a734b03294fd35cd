# ---------------------------------------------------------------------------
# map_helpers.sh  Yosys runs and text helpers of the mapping script
# ---------------------------------------------------------------------------
# Sourced by scripts/map_design.sh, whose fail, yosys and time_limit these
# functions use.

# Fails on a Yosys error or on any Warning line of the log
check_log() {
    local log=$1 status=$2 what=$3 warnings
    [ "$status" -ne 124 ] || fail "Yosys timed out after $time_limit s $what (log $log)"
    if [ "$status" -ne 0 ]; then
        fail "Yosys failed $what (status $status, log $log): $(grep -m 3 'ERROR' "$log" | paste -sd ' ')"
    fi
    warnings=$(grep -n 'Warning' "$log")
    [ -z "$warnings" ] || fail "Yosys warned $what (log $log): $(paste -sd ' ' <<< "$warnings")"
}

# Runs one Yosys script, leaving the status in yosys_status
run_yosys() {
    timeout "$time_limit" "$yosys" -l "$2" -s "$1" > /dev/null 2>&1
    yosys_status=$?
}

# Types and counts of the cells in a stat report, "TYPE COUNT" a line
stat_counts() {
    awk '/^ *[0-9]+ cells$/ { inside = 1; next }
         inside && NF == 2 && $1 ~ /^[0-9]+$/ { print $2, $1; next }
         { inside = 0 }' "$1" 2> /dev/null | sort
}

# Number of words in the first argument, into word_count
count_words() {
    local -a words=($1)
    word_count=${#words[@]}
}

# Verilog identifier of a name, escaped where it is not a simple one, into
# identifier
to_identifier() {
    if [[ $1 =~ ^[A-Za-z_][A-Za-z0-9_\$]*$ ]]; then
        identifier=$1
    else
        identifier="\\$1 "
    fi
}

# Pins of each module from the "MODULE/PIN" lists of input and output ports,
# sorted by name into the arrays named by the third to fifth arguments. A
# port on both lists is an inout.
sort_pins() {
    local module direction pin
    local -n input_pins=$3 output_pins=$4 inout_pins=$5
    while read -r module direction pin; do
        case $direction in
            input)  input_pins[$module]+="$pin " ;;
            output) output_pins[$module]+="$pin " ;;
            *)      inout_pins[$module]+="$pin " ;;
        esac
    done < <(awk 'FILENAME == ARGV[1] { direction[$0] = "input"; next }
                  $0 in direction { direction[$0] = "inout"; next }
                  { direction[$0] = "output" }
                  END {
                      for (port in direction) {
                          slash = index(port, "/")
                          if (slash) print substr(port, 1, slash - 1), direction[port], substr(port, slash + 1)
                      }
                  }' "$1" "$2" | sort)
}
