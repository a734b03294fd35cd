# ---------------------------------------------------------------------------
# clkinv_8.toml  PMOS gate labels of sky130_fd_sc_hd__clkinv_8
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__clkinv_8"

# Labelled by reading each netlist line. The cell is one stage: twelve
# pfet_01v8_hvt lines (X0, X3, X6, X8, X10 to X16 and X19) join Y to VPWR and
# eight nfet_01v8 lines join Y to VGND, all with their gate on A. Every PMOS
# gate is therefore the input A.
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
X19 = "A"
