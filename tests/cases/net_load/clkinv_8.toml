# ---------------------------------------------------------------------------
# clkinv_8.toml  Net-load point of sky130_fd_sc_hd__clkinv_8
# ---------------------------------------------------------------------------
cell = "sky130_fd_sc_hd__clkinv_8"

# A point inside the kit grid's intervals, 0.8863 ns between the kit's
# slews 0.650743 and 1.5 ns and 0.2203 pF between its loads 0.0984538 and
# 0.368806 pF, where a bilinear reading of the kit grid alone misses the
# bound. Y has no capacitance of its own in the written Liberty, so the
# table is read at the external load.
[[point]]
kind        = "combinational"
related_pin = "A"
output      = "Y"
slew_ns     = 0.8863
external_pf = 0.2203
