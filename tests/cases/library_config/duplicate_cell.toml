# ---------------------------------------------------------------------------
# duplicate_cell.toml  Test copy of library.toml listing one cell twice
# ---------------------------------------------------------------------------
# Written for the KELD tests.

[library]
kit        = "sky130hd"
parameters = "params/nbti_assumed.toml"
vdd        = 1.8
# Points in one deck; a cell's points at a corner are split into decks of
# about this size so that the workers share them
points_per_deck = 45

# clkinv_8 listed twice
cells = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__clkinv_8"]


# Step rules
[step_rule.sky130_fd_sc_hd__clkinv_8]
divisor = 20

# ---------------------------------------------------------------------------
# Scenarios
# ---------------------------------------------------------------------------
# The stress temperature is the one at which the parts aged. It is kept apart
# from the timing temperature of a corner, so that a cold aged corner carries
# the shift built up in a hot life.
[scenario.10y_dp50]
years                = 10
data_probability     = 0.5
stress_temperature_c = 125

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
[[corner]]
name          = "tt_025C_1v80"
temperature_c = 25

[[corner]]
name          = "tt_085C_1v80"
temperature_c = 85

[[corner]]
name          = "tt_125C_1v80"
temperature_c = 125

[[corner]]
name          = "tt_025C_1v80_10y_dp50"
temperature_c = 25
scenario      = "10y_dp50"

[[corner]]
name          = "tt_085C_1v80_10y_dp50"
temperature_c = 85
scenario      = "10y_dp50"

[[corner]]
name          = "tt_125C_1v80_10y_dp50"
temperature_c = 125
scenario      = "10y_dp50"

# ---------------------------------------------------------------------------
# CI sample
# ---------------------------------------------------------------------------
[sample]
cells   = ["sky130_fd_sc_hd__clkinv_8"]
corners = ["tt_025C_1v80", "tt_125C_1v80", "tt_125C_1v80_10y_dp50"]
