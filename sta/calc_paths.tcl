# Delay calculation of a mapped design from one library, for calc to agree with

# Read, link and constrain from the library alone
set jostle_read_sdf 0
set jostle_more {}
source [file join [file dirname [info script]] calc_design.tcl]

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
jostle_outputs
puts "jostle calc_paths end"
