# edrom: time the mapped netlist of {{top}}
read_liberty {{liberty}}
read_verilog {{mapped}}
link_design {{top}}

create_clock -name virtual -period {{period}}
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition {{slew}} [all_inputs]
set_load {{load}} [all_outputs]

report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
