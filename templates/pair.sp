* pinch pair {{victim}} victim beside {{aggressor}} aggressor on a {{form}} wire at {{corner}}
{{models}}
.option seed=1
.temp {{temperature}}
{{netlists}}
{{supplies}}
vvictim_in victim_in 0 pwl({{victim_pwl}})
vaggressor_in aggressor_in 0 pwl({{aggressor_pwl}})
{{drivers}}
{{wire}}
{{loads}}
.option noinit klu method=gear reltol={{reltol}} chgtol={{chgtol}} trtol=1 abstol=1e-12
.control
set numdgt=17
{{points}}
quit
.endc
.end
