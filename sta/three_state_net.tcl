# Shared three-state net of map_three_state

# Take the inputs from the environment, as sta passes no script arguments
foreach name {JOSTLE_LIBERTY JOSTLE_NETLIST JOSTLE_PORT_LOAD} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}

# Read and link
read_liberty $::env(JOSTLE_LIBERTY)
read_verilog $::env(JOSTLE_NETLIST)
link_design map_three_state

# Constrain the ports against a virtual clock
create_clock -name virtual -period 5
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.02 [all_inputs]
set_load $::env(JOSTLE_PORT_LOAD) [all_outputs]

# Find the net that both buffers drive
set net [get_nets -of_objects [get_pins u_first/Z]]
set other [get_nets -of_objects [get_pins u_second/Z]]
if {[get_full_name $net] ne [get_full_name $other]} {
    error "u_first/Z drives [get_full_name $net] but u_second/Z drives [get_full_name $other]"
}

# Report the net to 1 aF
report_net -digits 6 [get_full_name $net]

# Time a path through each buffer
report_checks -from [get_ports a] -through [get_pins u_first/Z] -to [get_ports y] -fields {slew capacitance input_pin} -digits 4
report_checks -from [get_ports c] -through [get_pins u_second/Z] -to [get_ports y] -fields {slew capacitance input_pin} -digits 4
