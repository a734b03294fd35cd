# ---------------------------------------------------------------------------
# a2bb2o_2.toml  PMOS gate labels of sky130_fd_sc_hd__a2bb2o_2
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__a2bb2o_2"

# Labelled by reading each netlist line. Net a_313_47# is pulled up by X8
# (gate A1_N) in series with X9 (gate A2_N) and pulled down by X0 (gate
# A1_N) or X13 (gate A2_N), so it is !A1_N & !A2_N. Net a_82_21# is pulled up
# by X2 (gate a_313_47#) in series with X6 (gate B1) and X7 (gate B2) in
# parallel, and pulled down by X4 (gate a_313_47#) or by X3 (gate B2) in
# series with X11 (gate B1), so it is !(!A1_N & !A2_N | B1 & B2), written
# below as a sum of products. X1 and X5 (PMOS) and X10 and X12 (NMOS) invert
# a_82_21# onto X. So the PMOS gates are a_82_21# (X1, X5), a_313_47# (X2),
# B1 (X6), B2 (X7), A1_N (X8) and A2_N (X9).
[gate]
X1 = "A1_N&!B1 | A1_N&!B2 | A2_N&!B1 | A2_N&!B2"
X2 = "!A1_N&!A2_N"
X5 = "A1_N&!B1 | A1_N&!B2 | A2_N&!B1 | A2_N&!B2"
X6 = "B1"
X7 = "B2"
X8 = "A1_N"
X9 = "A2_N"
