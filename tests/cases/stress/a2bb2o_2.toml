# ---------------------------------------------------------------------------
# a2bb2o_2.toml  Stress cases for sky130_fd_sc_hd__a2bb2o_2
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__a2bb2o_2"

# Labelled by reading each netlist line. X8 (gate A1_N) in series with X9
# (gate A2_N) pulls net a_313_47# up, and X0 and X13 in parallel pull it down,
# so a_313_47# is !A1_N & !A2_N. X2 has its gate on a_313_47# and is stressed
# when A1_N | A2_N. Net a_82_21# is pulled up by X2 in series with X6 (gate B1)
# and X7 (gate B2) in parallel, and pulled down by X4 (gate a_313_47#) or by
# X3 and X11 in series, so a_82_21# is !((B1 & B2) | (!A1_N & !A2_N)), the
# inverse of X. X1 and X5 have their gates on a_82_21# and are stressed while
# X is 1, so their α is 0.25 + 0.25 - 0.0625 = 0.4375. X2 has α = 1 - 0.25.
# X6, X7, X8 and X9 have α = 1 - DP of their gate pin.
[[case]]
name = "dp50"

[case.data_probability]
A1_N = 0.5
A2_N = 0.5
B1   = 0.5
B2   = 0.5

[case.alpha]
X1 = 0.4375
X2 = 0.75
X5 = 0.4375
X6 = 0.5
X7 = 0.5
X8 = 0.5
X9 = 0.5

# Labelled by reading each netlist line, with the gate functions as in the
# case above. P(B1 & B2) = 0.375 · 0.875 = 21/64 and P(!A1_N & !A2_N) =
# 0.75 · 0.25 = 3/16, so X1 and X5 have α = 21/64 + 3/16 - 63/1024 =
# 465/1024, and X2 has α = 1 - 3/16 = 13/16.
[[case]]
name = "mixed"

[case.data_probability]
A1_N = 0.25
A2_N = 0.75
B1   = 0.375
B2   = 0.875

[case.alpha]
X1 = 0.4541015625
X2 = 0.8125
X5 = 0.4541015625
X6 = 0.625
X7 = 0.125
X8 = 0.75
X9 = 0.25
