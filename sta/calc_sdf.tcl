# Timing of a mapped design with calc's SDF, for calc to agree with

# Read, link, annotate and constrain
set jostle_read_sdf 1
set jostle_more {}
source [file join [file dirname [info script]] calc_design.tcl]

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
jostle_outputs
puts "jostle calc_sdf end"
