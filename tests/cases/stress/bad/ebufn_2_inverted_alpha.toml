# ---------------------------------------------------------------------------
# ebufn_2_inverted_alpha.toml  ebufn_2 case with α and 1 - α swapped
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__ebufn_2"

# Labelled by reading each netlist line. X3 has its gate on A and X4 and X8
# on net a_27_47#, which is !A. X2, X6 and X10 have their gates on TE_B.
[[case]]
name = "a_dp10"

[case.data_probability]
A    = 0.1
TE_B = 0.5

[case.alpha]
X2  = 0.5
# Wrong on purpose: X3 gives 1 - 0.1 = 0.9, X4 and X8 give DP(A) = 0.1.
X3  = 0.1
X4  = 0.9
X6  = 0.5
X8  = 0.9
X10 = 0.5
