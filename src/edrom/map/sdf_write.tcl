# edrom: write the SDF of the mapped netlist of {{top}}
read_liberty {{liberty}}
read_verilog {{mapped}}
link_design {{top}}

create_clock -name virtual -period {{period}}
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition {{slew}} [all_inputs]
set_load {{load}} [all_outputs]

# write six digits, as the default three round a 40 ps delay by half of the 1% that
# the delays are checked to
write_sdf -digits 6 {{sdf}}

# slew and load of one instance
# report every pair of edges on its own, so that each input pin shows the slew of the
# edge that drives the arc and each output pin the load of the edge it drives
set instance {{{instance}}}
if {$instance ne ""} {
    set cell [get_cells $instance]
    foreach input [get_pins -of_objects $cell -filter "direction == input"] {
        foreach output [get_pins -of_objects $cell -filter "direction == output"] {
            foreach from {rise fall} {
                foreach to {rise fall} {
                    report_checks -path_delay max -unconstrained -${from}_through $input -${to}_through $output \
                        -fields {slew cap input_pins} -digits 6
                }
            }
        }
    }
}
