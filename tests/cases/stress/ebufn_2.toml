# ---------------------------------------------------------------------------
# ebufn_2.toml  Stress cases for sky130_fd_sc_hd__ebufn_2
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__ebufn_2"

# Labelled by reading each netlist line. X3 (PMOS) and X7 (NMOS) form an
# inverter from A onto net a_27_47#, so a_27_47# is !A. X2 (PMOS) and X0
# (NMOS) form an inverter from TE_B onto net a_214_47#, so a_214_47# is !TE_B,
# which drives only the NMOS gates of X5 and X9. X6 and X10 in parallel join
# a_320_309# to VPWR while TE_B is 0, and X4 and X8 in parallel, both with
# their gate on a_27_47#, join it to Z while A is 1. X5 and X9 in parallel join
# a_392_47# to VGND while TE_B is 0, and X1 and X11 join it to Z while A is 0.
# So Z is A while TE_B is 0 and floats, with a_320_309# or a_392_47#, while
# TE_B is 1. X2, X6 and X10 have their gates on TE_B and X3 on A, and each has
# α = 1 - DP of that pin. X4 and X8 follow the inverted A and are stressed
# while A is 1, so their α is DP(A). At 0.5 on both inputs every α is 0.5.
[[case]]
name = "dp50"

[case.data_probability]
A    = 0.5
TE_B = 0.5

[case.alpha]
X2  = 0.5
X3  = 0.5
X4  = 0.5
X6  = 0.5
X8  = 0.5
X10 = 0.5

# Labelled by reading each netlist line, with the gate functions as in the
# case above. X2, X6 and X10 give 1 - 0.625, X3 gives 1 - 0.25 and X4 and X8
# give DP(A) = 0.25, so 1 - DP and DP differ for every device.
[[case]]
name = "mixed"

[case.data_probability]
A    = 0.25
TE_B = 0.625

[case.alpha]
X2  = 0.375
X3  = 0.75
X4  = 0.25
X6  = 0.375
X8  = 0.25
X10 = 0.375

# Labelled by reading each netlist line, with the gate functions as in the
# first case. The same values in the other order: X2, X6 and X10 give
# 1 - 0.25, X3 gives 1 - 0.625 and X4 and X8 give DP(A) = 0.625.
[[case]]
name = "mixed_swapped"

[case.data_probability]
A    = 0.625
TE_B = 0.25

[case.alpha]
X2  = 0.75
X3  = 0.375
X4  = 0.625
X6  = 0.75
X8  = 0.625
X10 = 0.75

# Labelled by reading each netlist line, with the gate functions as in the
# first case. X4 and X8 give DP(A) = 0.1 and X3 gives 1 - 0.1 = 0.9, which
# tells α from 1 - α. Neither value is exact in binary. The check compares
# exactly, and it holds because TE_B is held at 0.5, so each α is the sum of
# two exact halves of 0.1 or of 1 - 0.1, and 1 - 0.1 rounds to the same
# double as 0.9. X2, X6 and X10 give 1 - 0.5.
[[case]]
name = "a_dp10"

[case.data_probability]
A    = 0.1
TE_B = 0.5

[case.alpha]
X2  = 0.5
X3  = 0.9
X4  = 0.1
X6  = 0.5
X8  = 0.1
X10 = 0.5

# Labelled by reading each netlist line, with the gate functions as in the
# first case. X2, X6 and X10 give 1 - 0.1 = 0.9, while X3, X4 and X8 give
# 0.5 because A is held at 0.5. The sums are exact for the reason given in
# the case above.
[[case]]
name = "te_b_dp10"

[case.data_probability]
A    = 0.5
TE_B = 0.1

[case.alpha]
X2  = 0.9
X3  = 0.5
X4  = 0.5
X6  = 0.9
X8  = 0.5
X10 = 0.9
