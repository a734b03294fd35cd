# ---------------------------------------------------------------------------
# garbled.toml  Stress case file with a broken table header
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__clkinv_8"

[[case]]
name = "dp50"

[case.data_probability
A = 0.5

[case.alpha]
X0 = 0.5
