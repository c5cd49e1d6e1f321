* edrom three-state enable deck {{name}}
{{library}}
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

{{supplies}}
{{inputs}}

x1 {{ports}} {{cell}}
cload {{output}} 0 {{load}}

* preset pull, open from the start of the ramp
vpreset preset 0 {{preset}}
vopen open 0 pwl(0 1 {{start}} 1 {{opened}} 0)
spull {{output}} preset open 0 pull
.model pull sw vt=0.5 vh=0 ron=1 roff=1e15

.control
* pre_set takes effect before the circuit is built. Strict error handling makes ngspice exit at a failed
* operating point. Without it ngspice goes on and can measure the empty run as zero.
pre_set strict_errorhandling
set num_threads=1
{{runs}}
.endc
.end
