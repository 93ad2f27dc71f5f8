# Delay calculation of a mapped design from one library, for calc to agree with

# Take the inputs from the environment, as sta passes no script arguments
foreach name {JOSTLE_LIBERTY JOSTLE_NETLIST JOSTLE_TOP JOSTLE_PORT_LOAD JOSTLE_INPUT_SLEW} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}

# Read and link
read_liberty $::env(JOSTLE_LIBERTY)
read_verilog $::env(JOSTLE_NETLIST)
link_design $::env(JOSTLE_TOP)

# Constrain the ports against a virtual clock, with no wire load
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(JOSTLE_INPUT_SLEW) [all_inputs]
set_load $::env(JOSTLE_PORT_LOAD) [all_outputs]
report_checks -digits 6 > /dev/null

# Print every timing edge of every instance, group by group
puts "jostle calc_paths $::env(JOSTLE_LIBERTY)"
set names {}
foreach cell [get_cells *] {
    lappend names [get_full_name $cell]
}
foreach instance [lsort $names] {
    set cell [get_cells $instance]
    foreach from [get_pins -of_objects $cell -filter "direction == input"] {
        foreach to [get_pins -of_objects $cell -filter "direction != input"] {
            if {[llength [get_timing_edges -from $from -to $to]] == 0} {
                continue
            }
            puts "edges $instance [get_property $from lib_pin_name] [get_property $to lib_pin_name]"
            report_edges -from $from -to $to -digits 6
        }

        # Print the arrival and slew at the input pin
        set name [get_full_name $from]
        foreach edge {rise fall} {
            puts "pin $name $edge [get_property $from arrival_max_$edge] [get_property $from slew_max_$edge]"
        }
    }
}

# Print the worst arrival at every output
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
puts "jostle calc_paths end"
