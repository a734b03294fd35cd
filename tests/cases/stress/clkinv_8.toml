# ---------------------------------------------------------------------------
# clkinv_8.toml  Stress cases for sky130_fd_sc_hd__clkinv_8
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__clkinv_8"

# Labelled by reading each netlist line. The twelve pfet_01v8_hvt lines (X0,
# X3, X6, X8, X10 to X16, X19) all have their gate on A, so every α is
# 1 - DP(A) = 0.5.
[[case]]
name = "dp50"

[case.data_probability]
A = 0.5

[case.alpha]
X0  = 0.5
X3  = 0.5
X6  = 0.5
X8  = 0.5
X10 = 0.5
X11 = 0.5
X12 = 0.5
X13 = 0.5
X14 = 0.5
X15 = 0.5
X16 = 0.5
X19 = 0.5

# Labelled by reading each netlist line. Every pfet_01v8_hvt gate is A, so
# α = 1 - 0.25 = 0.75, where taking α as the data probability would give 0.25.
[[case]]
name = "a25"

[case.data_probability]
A = 0.25

[case.alpha]
X0  = 0.75
X3  = 0.75
X6  = 0.75
X8  = 0.75
X10 = 0.75
X11 = 0.75
X12 = 0.75
X13 = 0.75
X14 = 0.75
X15 = 0.75
X16 = 0.75
X19 = 0.75
