# ---------------------------------------------------------------------------
# mux2i_1.toml  PMOS gate labels of sky130_fd_sc_hd__mux2i_1
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__mux2i_1"

# Labelled by reading each netlist line. X0 (PMOS, VPWR to a_283_205#) and
# X6 (NMOS, a_283_205# to VGND) both have their gate on S, so a_283_205# is
# !S. The pull-up of Y is X1 (gate S) in series with X2 (gate A0), and X4
# (gate a_283_205#) in series with X7 (gate A1). So the PMOS gates are S (X0,
# X1), A0 (X2), !S (X4) and A1 (X7).
[gate]
X0 = "S"
X1 = "S"
X2 = "A0"
X4 = "!S"
X7 = "A1"
