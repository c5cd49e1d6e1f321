# edrom: read the SDF of {{top}} back into a fresh design
read_liberty {{liberty}}
read_verilog {{mapped}}
link_design {{top}}

read_sdf {{sdf}}
