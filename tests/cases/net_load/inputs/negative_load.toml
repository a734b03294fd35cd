# ---------------------------------------------------------------------------
# negative_load.toml  A point with a negative external capacitor
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__ebufn_2"

[[point]]
kind        = "three_state_enable"
related_pin = "TE_B"
output      = "Z"
slew_ns     = 0.0230506
external_pf = -0.0005
