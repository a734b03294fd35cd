# ---------------------------------------------------------------------------
# nor4_4.toml  PMOS gate labels of sky130_fd_sc_hd__nor4_4
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__nor4_4"

# Labelled by reading each netlist line. The cell is one stage: a series
# stack of four parallel groups of pfet_01v8_hvt from VPWR through a_27_297#,
# a_449_297# and a_807_297# to Y, and sixteen nfet_01v8 from Y to VGND. Every
# PMOS gate is an input pin: A on X3, X4, X11 and X13, B on X0, X5, X19 and
# X23, C on X1, X6, X25 and X29, and D on X7, X9, X12 and X14.
[gate]
X0  = "B"
X1  = "C"
X3  = "A"
X4  = "A"
X5  = "B"
X6  = "C"
X7  = "D"
X9  = "D"
X11 = "A"
X12 = "D"
X13 = "A"
X14 = "D"
X19 = "B"
X23 = "B"
X25 = "C"
X29 = "C"
