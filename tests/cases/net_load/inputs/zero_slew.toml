# ---------------------------------------------------------------------------
# zero_slew.toml  A point at zero input slew
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__ebufn_2"

[[point]]
kind        = "combinational"
related_pin = "A"
output      = "Z"
slew_ns     = 0.0
external_pf = 0.0005
