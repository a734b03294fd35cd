# ---------------------------------------------------------------------------
# clkinv_8_extra_instance.toml  clkinv_8 case giving α to NMOS X1
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__clkinv_8"

# Labelled by reading each netlist line. X1 is an nfet_01v8 line and has no α.
[[case]]
name = "dp50"

[case.data_probability]
A = 0.5

[case.alpha]
X0  = 0.5
X1  = 0.5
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
