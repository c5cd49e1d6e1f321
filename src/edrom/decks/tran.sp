* edrom transient deck {{name}}
{{library}}
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

{{supplies}}
{{inputs}}

x1 {{ports}} {{cell}}
cload {{output}} 0 {{load}}

.control
set num_threads=1
{{runs}}
.endc
.end
