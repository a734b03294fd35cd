# ---------------------------------------------------------------------------
# path.tcl  One-cell paths before and after the derates
# ---------------------------------------------------------------------------
read_liberty $env(KELD_LIBERTY)
read_verilog [file join [file dirname [info script]] einv.v]
link_design sample

# Operating point
set_input_transition 0.037 [all_inputs]
set_load 0.0036 [get_ports z]

proc report_paths {} {
    foreach {from from_edge to_edge} {a fall rise  a rise fall  te_b fall rise  te_b rise rise} {
        puts "KELD path $from $from_edge $to_edge"
        report_checks -unconstrained -${from_edge}_from [get_ports $from] -${to_edge}_to [get_ports z] \
            -digits 6
    }
}

# Fresh, then derated
puts "KELD fresh"
report_paths
source $env(KELD_DERATE_TCL)
puts "KELD derated"
report_paths
