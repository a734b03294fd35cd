# ---------------------------------------------------------------------------
# fa_1.toml  Stress cases for sky130_fd_sc_hd__fa_1
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__fa_1"

# Labelled by reading each netlist line. Net a_76_199# is pulled up by X23
# (gate A) in series with X3 (gate B), or by X4 (gate A) and X9 (gate B) in
# parallel in series with X6 (gate CIN), and pulled down by the mirror NMOS
# stack, so a_76_199# is !((A & B) | (A & CIN) | (B & CIN)), the inverse of
# COUT. Net a_995_47# is pulled up by X5, X7 and X21 in parallel in series with
# X19 (gate a_76_199#), or by X2, X10 and X8 in series, which makes it 1 when
# exactly two inputs or none are 1. So a_995_47# is !(A ^ B ^ CIN), the
# inverse of SUM. X2, X4, X5 and X23 have their gates on A, X3, X9, X10 and X21
# on B and X6, X7 and X8 on CIN, and each has α = 1 - DP of that pin. X14 is
# stressed while SUM is 1 and X19 and X25 while COUT is 1. At 0.5 on every
# input both are 1/2, so every α is 0.5.
[[case]]
name = "dp50"

[case.data_probability]
A   = 0.5
B   = 0.5
CIN = 0.5

[case.alpha]
X2  = 0.5
X3  = 0.5
X4  = 0.5
X5  = 0.5
X6  = 0.5
X7  = 0.5
X8  = 0.5
X9  = 0.5
X10 = 0.5
X14 = 0.5
X19 = 0.5
X21 = 0.5
X23 = 0.5
X25 = 0.5

# Labelled by reading each netlist line, with the gate functions as in the
# case above. With 1 - 2 DP of 0.5, -0.25 and 0.75 on A, B and CIN,
# P(SUM) = (1 + 0.09375) / 2 = 35/64, which gives X14. P(COUT) =
# 5/32 + 1/32 + 5/64 - 2 · 5/256 = 29/128, which gives X19 and X25.
[[case]]
name = "mixed"

[case.data_probability]
A   = 0.25
B   = 0.625
CIN = 0.125

[case.alpha]
X2  = 0.75
X3  = 0.375
X4  = 0.75
X5  = 0.75
X6  = 0.875
X7  = 0.875
X8  = 0.875
X9  = 0.375
X10 = 0.375
X14 = 0.546875
X19 = 0.2265625
X21 = 0.375
X23 = 0.75
X25 = 0.2265625
