# ---------------------------------------------------------------------------
# clkinv_8_nmos_label.toml  Gate labels that name an NMOS
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__clkinv_8"

# The labels of clkinv_8 with X1, an nfet_01v8 line, added
[gate]
X0  = "A"
X1  = "A"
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
X19 = "A"
