# ---------------------------------------------------------------------------
# fa_1.toml  PMOS gate labels of sky130_fd_sc_hd__fa_1
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__fa_1"

# Labelled by reading each netlist line. Net a_76_199# is pulled up by X23
# (gate A) in series with X3 (gate B), or by X4 (gate A) and X9 (gate B) in
# parallel, in series with X6 (gate CIN). It is pulled down by X0 (gate A) in
# series with X26 (gate B), or by X1 (gate B) and X12 (gate A) in parallel,
# in series with X17 (gate CIN). So a_76_199# is 1 when at most one input is
# 1, the sum of products !A&!B | !A&!CIN | !B&!CIN, and X24 and X25 invert it
# onto COUT.
#
# Net a_995_47# is pulled up by X5 (gate A), X7 (gate CIN) and X21 (gate B)
# in parallel, in series with X19 (gate a_76_199#), or by X2 (gate A), X10
# (gate B) and X8 (gate CIN) in series. X19 conducts while a_76_199# is 0,
# that is while at least two inputs are 1, and the parallel group while at
# least one input is 0, so the first path conducts when exactly two inputs
# are 1 and the series path when none is. The pull-down mirrors it with X11,
# X13 and X15 (gates A, B, CIN) in parallel in series with X16 (gate
# a_76_199#), which conducts when exactly one input is 1, and X22, X18 and
# X27 (gates A, B, CIN) in series, which conducts when all three are. So
# a_995_47# is 1 when an even number of inputs is 1, the sum of products
# below, and X14 and X20 invert it onto SUM.
#
# So the PMOS gates are A (X2, X4, X5, X23), B (X3, X9, X10, X21), CIN (X6,
# X7, X8), a_995_47# (X14) and a_76_199# (X19, X25).
[gate]
X2  = "A"
X3  = "B"
X4  = "A"
X5  = "A"
X6  = "CIN"
X7  = "CIN"
X8  = "CIN"
X9  = "B"
X10 = "B"
X14 = "!A&!B&!CIN | !A&B&CIN | A&!B&CIN | A&B&!CIN"
X19 = "!A&!B | !A&!CIN | !B&!CIN"
X21 = "B"
X23 = "A"
X25 = "!A&!B | !A&!CIN | !B&!CIN"
