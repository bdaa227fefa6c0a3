* pinch pair {{victim}} victim beside {{aggressor}} aggressor on a {{form}} wire at {{corner}}
{{models}}
.option seed=1
.temp {{temperature}}
{{netlists}}
.param {{parameters}}
{{supplies}}
vvictim_in victim_in 0 pwl(0 {victim_v0} {victim_t0} {victim_v0} {victim_t1} {victim_v1})
vaggressor_in aggressor_in 0 pwl(0 {aggressor_v0} {aggressor_t0} {aggressor_v0} {aggressor_t1} {aggressor_v1})
{{drivers}}
{{wire}}
cvictim_load victim_{{far}} 0 {victim_load}
caggressor_load aggressor_{{far}} 0 {aggressor_load}
.option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1 abstol=1e-12
.control
{{points}}
quit
.endc
.end
