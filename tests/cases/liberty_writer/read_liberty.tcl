# ---------------------------------------------------------------------------
# read_liberty.tcl  Reads one written Liberty file in OpenSTA
# ---------------------------------------------------------------------------
read_liberty $env(KELD_LIBERTY)

puts "KELD library [get_name [get_libs *]]"
puts "KELD cells [llength [get_lib_cells */*]]"
