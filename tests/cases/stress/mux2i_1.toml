# ---------------------------------------------------------------------------
# mux2i_1.toml  Stress cases for sky130_fd_sc_hd__mux2i_1
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__mux2i_1"

# Labelled by reading each netlist line. X0 (PMOS) and X6 (NMOS) form an
# inverter from S onto net a_283_205#, so a_283_205# is !S. X0 and X1 have
# their gates on S, X2 on A0 and X7 on A1, and each has α = 1 - DP of that
# pin. X4 has its gate on a_283_205# and is stressed while S is 1, so its α is
# DP(S). At 0.5 on every input every α is 0.5.
[[case]]
name = "dp50"

[case.data_probability]
A0 = 0.5
A1 = 0.5
S  = 0.5

[case.alpha]
X0 = 0.5
X1 = 0.5
X2 = 0.5
X4 = 0.5
X7 = 0.5

# Labelled by reading each netlist line, with the gate functions as in the
# case above. X0 and X1 give 1 - 0.125, X2 gives 1 - 0.25, X7 gives
# 1 - 0.625 and X4 gives DP(S) = 0.125.
[[case]]
name = "mixed"

[case.data_probability]
A0 = 0.25
A1 = 0.625
S  = 0.125

[case.alpha]
X0 = 0.875
X1 = 0.875
X2 = 0.75
X4 = 0.125
X7 = 0.375
