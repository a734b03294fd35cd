# ---------------------------------------------------------------------------
# unknown_kind.toml  A point whose kind no deck measures
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__ebufn_2"

[[point]]
kind        = "setup_rising"
related_pin = "A"
output      = "Z"
slew_ns     = 0.0230506
external_pf = 0.0005
