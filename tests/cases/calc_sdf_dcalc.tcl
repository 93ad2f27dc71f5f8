# report_dcalc of mux2i_1 S to Y after reading calc's SDF

foreach name {JOSTLE_LIBERTY JOSTLE_NETLIST JOSTLE_TOP JOSTLE_SDF JOSTLE_PORT_LOAD JOSTLE_INPUT_SLEW JOSTLE_MUX} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}

# Read, link and annotate
read_liberty $::env(JOSTLE_LIBERTY)
read_verilog $::env(JOSTLE_NETLIST)
link_design $::env(JOSTLE_TOP)
read_sdf $::env(JOSTLE_SDF)

# Constrain as sta/calc_sdf.tcl does
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(JOSTLE_INPUT_SLEW) [all_inputs]
set_load $::env(JOSTLE_PORT_LOAD) [all_outputs]
report_checks > /dev/null

# Print the edges with their conditions, then report_dcalc of the same edges in the same order
set from [get_pins "$::env(JOSTLE_MUX)/S"]
set to [get_pins "$::env(JOSTLE_MUX)/Y"]
puts "jostle dcalc edges"
report_edges -from $from -to $to -digits 6
puts "jostle dcalc arcs"
report_dcalc -from $from -to $to -digits 6
puts "jostle dcalc end"
