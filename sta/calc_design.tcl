# Design setup of the calc scripts

# Take the inputs from the environment, as sta passes no script arguments
set jostle_names {JOSTLE_LIBERTY JOSTLE_NETLIST JOSTLE_TOP JOSTLE_PORT_LOAD JOSTLE_INPUT_SLEW}
if {$jostle_read_sdf} {
    lappend jostle_names JOSTLE_SDF
}
foreach name [concat $jostle_names $jostle_more] {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}

# Read and link, then annotate where the caller asks
read_liberty $::env(JOSTLE_LIBERTY)
read_verilog $::env(JOSTLE_NETLIST)
link_design $::env(JOSTLE_TOP)
if {$jostle_read_sdf} {
    read_sdf $::env(JOSTLE_SDF)
}

# Constrain the ports against a virtual clock, with no wire load
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(JOSTLE_INPUT_SLEW) [all_inputs]
set_load $::env(JOSTLE_PORT_LOAD) [all_outputs]
report_checks -digits 6 > /dev/null

# Print the worst arrival at every output and edge, in name order
proc jostle_outputs {} {
    set names {}
    foreach port [all_outputs] {
        lappend names [get_full_name $port]
    }
    foreach port [lsort $names] {
        foreach edge {rise fall} {
            puts "output $port $edge"
            report_checks -${edge}_to [get_ports $port] -format end -digits 6
        }
    }
}
