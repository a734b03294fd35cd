# ---------------------------------------------------------------------------
# lookup.tcl  OpenSTA table lookups on the sample cell
# ---------------------------------------------------------------------------
read_liberty $env(KELD_LIBERTY)
read_verilog [file join [file dirname [info script]] sample.v]
link_design sample

# One slew and load pair per lookup
foreach {slew load} $env(KELD_LOOKUP_POINTS) {
    set_input_transition $slew [get_ports a]
    set_load $load [get_ports z]
    report_dcalc -from [get_pins u1/A] -to [get_pins u1/Z] -digits 9
}
