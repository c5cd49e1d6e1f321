* edrom pin capacitance deck {{name}}
{{library}}
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

{{supplies}}
{{inputs}}

x1 {{ports}} {{cell}}
{{loads}}

.control
set num_threads=1
{{runs}}
.endc
.end
