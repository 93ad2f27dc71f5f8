# Benchmark timing of bench_multiplier

# Take the inputs from the environment, as sta passes no script arguments
foreach name {JOSTLE_LIBERTY JOSTLE_NETLIST} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}

# Read and link
read_liberty $::env(JOSTLE_LIBERTY)
read_verilog $::env(JOSTLE_NETLIST)
link_design bench_multiplier

# Constrain the ports against a virtual clock
create_clock -name virtual -period 5
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.02 [all_inputs]
set_load 0.005 [all_outputs]

# Report the slowest path
report_checks -digits 6
