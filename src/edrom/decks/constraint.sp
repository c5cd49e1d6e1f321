* edrom constraint deck {{name}}
{{library}}
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

* every time and the load are parameters, because reset rebuilds the circuit from this text
.param {{params}}

{{supplies}}
{{inputs}}

x1 {{ports}} {{cell}}
cload {{output}} 0 {load}

.control
* pre_set takes effect before the circuit is built. Strict error handling makes ngspice exit at a failed
* operating point. Without it ngspice goes on and can measure the empty run as zero.
pre_set strict_errorhandling
set num_threads=1
{{runs}}
.endc
.end
