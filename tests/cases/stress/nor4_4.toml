# ---------------------------------------------------------------------------
# nor4_4.toml  Stress cases for sky130_fd_sc_hd__nor4_4
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__nor4_4"

# Labelled by reading each netlist line. The sixteen pfet_01v8_hvt lines have
# their gates on input pins only: A drives X3, X4, X11, X13, B drives X0, X5,
# X19, X23, C drives X1, X6, X25, X29 and D drives X7, X9, X12, X14. Every α
# is 1 - 0.5 = 0.5.
[[case]]
name = "dp50"

[case.data_probability]
A = 0.5
B = 0.5
C = 0.5
D = 0.5

[case.alpha]
X0  = 0.5
X1  = 0.5
X3  = 0.5
X4  = 0.5
X5  = 0.5
X6  = 0.5
X7  = 0.5
X9  = 0.5
X11 = 0.5
X12 = 0.5
X13 = 0.5
X14 = 0.5
X19 = 0.5
X23 = 0.5
X25 = 0.5
X29 = 0.5

# Labelled by reading each netlist line, with the gate pins as in the case
# above. α = 1 - DP of the gate pin: 0.75 on A, 0.5 on B, 0.25 on C and
# 0.875 on D.
[[case]]
name = "mixed"

[case.data_probability]
A = 0.25
B = 0.5
C = 0.75
D = 0.125

[case.alpha]
X0  = 0.5
X1  = 0.25
X3  = 0.75
X4  = 0.75
X5  = 0.5
X6  = 0.25
X7  = 0.875
X9  = 0.875
X11 = 0.75
X12 = 0.875
X13 = 0.75
X14 = 0.875
X19 = 0.5
X23 = 0.5
X25 = 0.25
X29 = 0.25
