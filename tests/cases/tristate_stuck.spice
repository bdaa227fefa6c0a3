* an inverter that ignores TE, standing in for a three-state output that never turns off: Z is pulled to
* the opposite of A through 1 kOhm whatever TE does
.subckt tristate_stuck A TE VGND VNB VPB VPWR Z
bdrive VGND Z i = (0.5 - 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(VPWR) - v(Z)) / 1000
+ - (0.5 + 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(Z) - v(VGND)) / 1000
.ends tristate_stuck
