* pinch nldm {{cell}} {{related}} to {{pin}} {{edge}} at {{corner}}
{{models}}
.option seed=1
.temp {{temperature}}
.include "{{netlist}}"
xdut {{connections}} {{cell}}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {{vdd}}
vvpwr vpwr 0 {{vdd}}
{{side_sources}}
va {{related_node}} 0 pwl(0 {{v0}} 1000 {{v0}})
cload {{pin_node}} 0 1f
.option noinit klu method=gear reltol={{reltol}} chgtol={{chgtol}} trtol=1 abstol=1e-12
.control
set numdgt=17
save v({{related_node}}) v({{pin_node}})
{{points}}
quit
.endc
.end
