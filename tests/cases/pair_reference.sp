* reference pair: hdll buf_8 victim and aggressor on a 100-segment wire, written apart from the deck generator
{{models}}
.option seed=1
.temp {{temperature}}
.include "{{netlist}}"
* one segment in 100 of Rint 122.9 ohm, Cgnd 63.2 fF and Ccoup 115.02 fF, half of each capacitance at each end
.subckt wire_segment vleft vright aleft aright
rv vleft vright 1.229
ra aleft aright 1.229
cvl vleft 0 0.316f
cvr vright 0 0.316f
cal aleft 0 0.316f
car aright 0 0.316f
ccl vleft aleft 0.5751f
ccr vright aright 0.5751f
.ends wire_segment
vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {{vdd}}
vpwr vpwr 0 {{vdd}}
xvictim vin vgnd vnb vpb vpwr v0 sky130_fd_sc_hdll__buf_8
xaggressor ain vgnd vnb vpb vpwr a0 sky130_fd_sc_hdll__buf_8
{{segments}}
cvload v100 0 2f
caload a100 0 2f
vv vin 0 pwl(0 0 1 0)
va ain 0 pwl(0 0 20p 0 120p {{vdd}})
.option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1 abstol=1e-12
.control
save v(vin) v(v100)
tran 0.2p 2n 0 0.2p
meas tran vmax max v(v100)
meas tran tmax max_at v(v100)
echo "POINT reference_glitch vmax=$&vmax tmax=$&tmax"
destroy all
alter @vv[pwl] = [ 0 0 20p 0 120p {{vdd}} ]
alter @va[pwl] = [ 0 {{vdd}} 20p {{vdd}} 120p 0 ]
tran 0.2p 2n 0 0.2p
meas tran tin when v(vin)={{vin}} rise=1
meas tran tfar when v(v100)={{vout}} rise=LAST
echo "POINT reference_opposite tin=$&tin tfar=$&tfar"
quit
.endc
.end
