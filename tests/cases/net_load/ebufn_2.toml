# ---------------------------------------------------------------------------
# ebufn_2.toml  Net-load points of sky130_fd_sc_hd__ebufn_2
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__ebufn_2"

# Each point names one timing group of Z, an input slew and the capacitor
# placed on Z. The tables are read at that capacitor plus Z's own
# capacitance from the written Liberty, and the direct run holds the
# capacitor alone on Z. The first three points lie at the kit's second slew
# and 0.5 fF, the next three at the kit's middle slew and 5 fF, and the last
# three at the kit's second slew and 0.3 fF, whose net lies between the
# first two index values at every sample corner, under the first at none.
[[point]]
kind        = "combinational"
related_pin = "A"
output      = "Z"
slew_ns     = 0.0230506
external_pf = 0.0005

[[point]]
kind        = "three_state_enable"
related_pin = "TE_B"
output      = "Z"
slew_ns     = 0.0230506
external_pf = 0.0005

[[point]]
kind        = "three_state_disable"
related_pin = "TE_B"
output      = "Z"
slew_ns     = 0.0230506
external_pf = 0.0005

[[point]]
kind        = "combinational"
related_pin = "A"
output      = "Z"
slew_ns     = 0.122474
external_pf = 0.005

[[point]]
kind        = "three_state_enable"
related_pin = "TE_B"
output      = "Z"
slew_ns     = 0.122474
external_pf = 0.005

[[point]]
kind        = "three_state_disable"
related_pin = "TE_B"
output      = "Z"
slew_ns     = 0.122474
external_pf = 0.005

[[point]]
kind        = "combinational"
related_pin = "A"
output      = "Z"
slew_ns     = 0.0230506
external_pf = 0.0003

[[point]]
kind        = "three_state_enable"
related_pin = "TE_B"
output      = "Z"
slew_ns     = 0.0230506
external_pf = 0.0003

[[point]]
kind        = "three_state_disable"
related_pin = "TE_B"
output      = "Z"
slew_ns     = 0.0230506
external_pf = 0.0003
