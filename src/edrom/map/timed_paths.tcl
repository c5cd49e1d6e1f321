# edrom: the worst max and min paths of {{top}} from each edge of the startpoint
read_liberty {{liberty}}
read_verilog {{mapped}}
link_design {{top}}

create_clock -name virtual -period {{period}}
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition {{slew}} [all_inputs]
set_load {{load}} [all_outputs]

# up to count paths of each kind, worst first, so that a false worst path gives way to
# the next one, and one endpoint may hold all of them
foreach kind {max min} {
    foreach edge {rise fall} {
        puts "edrom path $kind $edge"
        report_checks -path_delay $kind -${edge}_from [all_inputs] -group_path_count {{count}} \
            -endpoint_path_count {{count}} -fields {slew cap input_pins} -digits 6
    }
}
