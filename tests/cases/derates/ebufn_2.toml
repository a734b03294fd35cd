# ---------------------------------------------------------------------------
# ebufn_2.toml  PMOS gate labels of sky130_fd_sc_hd__ebufn_2
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__ebufn_2"

# Labelled by reading each netlist line. X3 (PMOS, VPWR to a_27_47#) and X7
# (NMOS, a_27_47# to VGND) both have their gate on A, so they invert A onto
# a_27_47#, which is !A. X2 (PMOS) and X0 (NMOS) both have their gate on
# TE_B and invert it onto a_214_47#, which reaches only the NMOS gates of X5
# and X9. X6 and X10 join VPWR to a_320_309# with their gates on TE_B, and
# X4 and X8 join a_320_309# to Z with their gates on a_27_47#. So the PMOS
# gates are TE_B (X2, X6, X10), A (X3) and !A (X4, X8).
[gate]
X2  = "TE_B"
X3  = "A"
X4  = "!A"
X6  = "TE_B"
X8  = "!A"
X10 = "TE_B"
