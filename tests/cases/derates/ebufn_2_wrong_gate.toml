# ---------------------------------------------------------------------------
# ebufn_2_wrong_gate.toml  Gate labels with a misread input
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__ebufn_2"

# The labels of ebufn_2 with X3, whose gate is on A, labelled !A
[gate]
X2  = "TE_B"
X3  = "!A"
X4  = "!A"
X6  = "TE_B"
X8  = "!A"
X10 = "TE_B"
