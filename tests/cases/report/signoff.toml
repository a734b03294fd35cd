# Sign-off configuration of the report tests' made-up run
kind = "models"
kit  = "sky130hd"
name = "trial"

[library]
cells   = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__inv_2"]
netlist = "build/netlists/{corner}/{cell}.sp"

[[corner]]
name = "tt_025C_1v80"
vdd  = 1.8
temp = 25
lib  = ["build/liberty/trial/keld__tt_025C_1v80.lib"]

[[corner]]
name       = "tt_125C_1v80_10y_dp50"
vdd        = 1.8
temp       = 125
lib        = ["build/liberty/trial/keld__tt_125C_1v80_10y_dp50.lib"]
unlike_kit = "NBTI-aged netlist"
