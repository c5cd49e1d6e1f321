* edrom timed path deck {{name}}
{{library}}
{{includes}}
.temp {{temp}}
.options {{options}}

{{supplies}}
{{held}}
vstart {{start}} 0 pwl({{ramp}})

{{instances}}
{{loads}}

.control
pre_set strict_errorhandling
set num_threads=1
tran {{step}} {{stop}}
{{measures}}
.endc
.end
