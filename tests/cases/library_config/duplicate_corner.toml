# ---------------------------------------------------------------------------
# duplicate_corner.toml  Library listing one corner twice
# ---------------------------------------------------------------------------
[library]
kit             = "sky130hd"
parameters      = "params/nbti_assumed.toml"
vdd             = 1.8
points_per_deck = 45
cells           = ["sky130_fd_sc_hd__clkinv_8"]


# Step rules
[step_rule.sky130_fd_sc_hd__clkinv_8]
divisor = 10

[scenario.10y_dp50]
years                = 10
data_probability     = 0.5
stress_temperature_c = 125

[[corner]]
name          = "tt_025C_1v80"
temperature_c = 25

[[corner]]
name          = "tt_025C_1v80"
temperature_c = 25

[[corner]]
name          = "tt_125C_1v80_10y_dp50"
temperature_c = 125
scenario      = "10y_dp50"

[sample]
cells   = ["sky130_fd_sc_hd__clkinv_8"]
corners = ["tt_025C_1v80"]
