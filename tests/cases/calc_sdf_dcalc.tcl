# report_dcalc of mux2i_1 S to Y after reading calc's SDF

# Read, link, annotate and constrain as sta/calc_sdf.tcl does
set jostle_read_sdf 1
set jostle_more {JOSTLE_MUX}
source [file join [file dirname [info script]] .. .. sta calc_design.tcl]

# Print the edges with their conditions, then report_dcalc of the same edges in the same order
set from [get_pins "$::env(JOSTLE_MUX)/S"]
set to [get_pins "$::env(JOSTLE_MUX)/Y"]
puts "jostle dcalc edges"
report_edges -from $from -to $to -digits 6
puts "jostle dcalc arcs"
report_dcalc -from $from -to $to -digits 6
puts "jostle dcalc end"
