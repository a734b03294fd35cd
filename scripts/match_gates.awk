# ---------------------------------------------------------------------------
# match_gates.awk  Gates of a Liberty from Yosys truth tables
# ---------------------------------------------------------------------------
# Reads the eval tables that scripts/map_design.sh writes, one "cell NAME" or
# "gate NAME" marker before each, and prints "GATE CELL PORT=PIN ..." for
# every cell whose table equals a gate's under some assignment of its pins.

function stop(message) {
    print "line " NR " of the tables: " message
    stopped = 1
    exit 1
}

# Row of a table from its input values, the first input most significant
function row_of(bits,    i, row) {
    row = 0
    for (i = 1; i <= length(bits); i++) row = row * 2 + substr(bits, i, 1)
    return row
}

# Side 1 assigns the cell's inputs to the gate's input ports, side 2 its
# outputs; the first assignment under which the tables are equal is kept in
# chosen[side, port]
function assign(g, c, side, port,    pin, ports) {
    ports = side == 1 ? inputs[g] : outputs[g]
    if (port > ports) return side == 1 ? assign(g, c, 2, 1) : same_table(g, c)
    for (pin = 1; pin <= ports; pin++) {
        if (used[side, pin]) continue
        used[side, pin] = 1
        chosen[side, port] = pin
        if (assign(g, c, side, port + 1)) { used[side, pin] = 0; return 1 }
        used[side, pin] = 0
    }
    return 0
}

function same_table(g, c,    row, port, bits, cell_bits) {
    for (row = 0; row < 2 ^ inputs[g]; row++) {
        bits = ""
        for (port = inputs[g] - 1; port >= 0; port--) bits = bits int(row / 2 ^ port) % 2
        for (port = 1; port <= inputs[g]; port++) cell_bit[chosen[1, port]] = substr(bits, port, 1)
        cell_bits = ""
        for (port = 1; port <= inputs[c]; port++) cell_bits = cell_bits cell_bit[port]
        for (port = 1; port <= outputs[g]; port++)
            if (value[g, row, output_name[g, port]] != value[c, row_of(cell_bits), output_name[c, chosen[2, port]]])
                return 0
    }
    return 1
}

# Markers
/^(cell|gate) / {
    if (NF != 2) stop("marker without one name")
    t = ++count
    kind[t] = $1
    name[t] = $2
    next
}

# Log lines of eval
/^$/ || /^[0-9]+\. Executing EVAL pass/ { next }
/^Failed to evaluate / {
    if (!t) stop("evaluation before any marker")
    broken[t] = 1
    next
}

# Header, rule and rows
/\\/ {
    if (!t || inputs[t]) stop("header out of place")
    side = 1
    for (i = 1; i <= NF; i++) {
        if ($i == "|") { side = 2; continue }
        if ($i !~ /^\\/) stop("header field " $i)
        if (side == 1) input_name[t, ++inputs[t]] = substr($i, 2)
        else output_name[t, ++outputs[t]] = substr($i, 2)
    }
    if (!inputs[t] || !outputs[t]) stop("header without inputs or outputs")
    next
}
/^ *-+( +-+)* +\|( +-+)+ *$/ { next }
/^ *1'/ {
    if (!t || !inputs[t] || NF != inputs[t] + outputs[t] + 1 || $(inputs[t] + 1) != "|")
        stop("row out of place or of the wrong width")
    bits = ""
    for (i = 1; i <= NF; i++) {
        if (i == inputs[t] + 1) continue
        if ($i !~ /^1'[01xz]$/ || (i <= inputs[t] && $i !~ /[01]$/)) stop("value " $i)
        if (i <= inputs[t]) bits = bits substr($i, 3)
    }
    row = row_of(bits)
    if ((t, row) in seen) stop("row repeated")
    seen[t, row] = 1
    rows[t]++
    for (i = 1; i <= outputs[t]; i++) value[t, row, output_name[t, i]] = substr($(inputs[t] + 1 + i), 3)
    next
}
{ stop("unparsed: " $0) }

END {
    if (stopped) exit 1
    for (t = 1; t <= count; t++) {
        if (broken[t] && kind[t] == "gate") { print "gate " name[t] " could not be evaluated"; exit 1 }
        if (!broken[t] && rows[t] != 2 ^ inputs[t]) { print "table of " name[t] " is incomplete"; exit 1 }

        # Outputs in the order of their names
        for (i = 2; i <= outputs[t]; i++)
            for (j = i; j > 1 && output_name[t, j - 1] > output_name[t, j]; j--) {
                swap = output_name[t, j]
                output_name[t, j] = output_name[t, j - 1]
                output_name[t, j - 1] = swap
            }
    }
    for (g = 1; g <= count; g++) {
        if (kind[g] != "gate") continue
        for (c = 1; c <= count; c++) {
            if (kind[c] != "cell" || broken[c]) continue
            if (inputs[c] != inputs[g] || outputs[c] != outputs[g]) continue
            if (!assign(g, c, 1, 1)) continue
            line = name[g] " " name[c]
            for (i = 1; i <= inputs[g]; i++) line = line " " input_name[g, i] "=" input_name[c, chosen[1, i]]
            for (i = 1; i <= outputs[g]; i++) line = line " " output_name[g, i] "=" output_name[c, chosen[2, i]]
            print line
        }
    }
}
