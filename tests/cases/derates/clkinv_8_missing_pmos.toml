# ---------------------------------------------------------------------------
# clkinv_8_missing_pmos.toml  Gate labels without one PMOS
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__clkinv_8"

# The labels of clkinv_8 without X19
[gate]
X0  = "A"
X3  = "A"
X6  = "A"
X8  = "A"
X10 = "A"
X11 = "A"
X12 = "A"
X13 = "A"
X14 = "A"
X15 = "A"
X16 = "A"
