# ---------------------------------------------------------------------------
# garbled_label.toml  Gate labels with a function that does not parse
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__clkinv_8"

[gate]
X0 = "A &"
