# Timing of a mapped design with calc's SDF, for calc to agree with

# Take the inputs from the environment, as sta passes no script arguments
foreach name {JOSTLE_LIBERTY JOSTLE_NETLIST JOSTLE_TOP JOSTLE_SDF JOSTLE_PORT_LOAD JOSTLE_INPUT_SLEW} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}

# Read, link and annotate
read_liberty $::env(JOSTLE_LIBERTY)
read_verilog $::env(JOSTLE_NETLIST)
link_design $::env(JOSTLE_TOP)
read_sdf $::env(JOSTLE_SDF)

# Constrain the ports against a virtual clock, with no wire load
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(JOSTLE_INPUT_SLEW) [all_inputs]
set_load $::env(JOSTLE_PORT_LOAD) [all_outputs]
report_checks -digits 6 > /dev/null

# Count the cell arcs that the SDF reached
puts "jostle calc_sdf $::env(JOSTLE_SDF)"
puts "annotation"
report_annotated_delay -cell -report_unannotated

# Print every timing edge of every instance, then how many of its arcs are annotated
set scene [sta::cmd_scene]
set cells [dict create]
foreach cell [get_cells *] {
    dict set cells [get_full_name $cell] $cell
}
foreach instance [lsort [dict keys $cells]] {
    set cell [dict get $cells $instance]
    foreach from [get_pins -of_objects $cell -filter "direction == input"] {
        foreach to [get_pins -of_objects $cell -filter "direction != input"] {
            if {[llength [get_timing_edges -from $from -to $to]] == 0} {
                continue
            }
            set from_name [get_property $from lib_pin_name]
            set to_name [get_property $to lib_pin_name]
            puts "edges $instance $from_name $to_name"
            report_edges -from $from -to $to -digits 6

            # The edges of report_edges, in the same order
            set arcs 0
            set annotated 0
            foreach from_vertex [$from vertices] {
                foreach to_vertex [$to vertices] {
                    set iterator [$from_vertex out_edge_iterator]
                    while {[$iterator has_next]} {
                        set edge [$iterator next]
                        if {[$edge to] != $to_vertex} {
                            continue
                        }
                        foreach arc [$edge timing_arcs] {
                            incr arcs
                            if {[$edge delay_annotated $arc $scene max]} {
                                incr annotated
                            }
                        }
                    }
                    $iterator finish
                }
            }
            puts "annotated $instance $from_name $to_name $annotated of $arcs"
        }

        # Print the arrival at the input pin; its slew comes from the one library read
        set name [get_full_name $from]
        foreach edge {rise fall} {
            puts "pin $name $edge [get_property $from arrival_max_$edge]"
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
puts "jostle calc_sdf end"
