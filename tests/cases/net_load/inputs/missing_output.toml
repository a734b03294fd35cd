# ---------------------------------------------------------------------------
# missing_output.toml  A point without its output
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__ebufn_2"

[[point]]
kind        = "combinational"
related_pin = "A"
slew_ns     = 0.0230506
external_pf = 0.0005
