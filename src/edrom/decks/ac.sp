* edrom port AC deck {{name}}
{{elements}}

{{sources}}

.control
pre_set strict_errorhandling
set num_threads=1
set wr_vecnames
set wr_singlescale
{{runs}}
.endc
.end
