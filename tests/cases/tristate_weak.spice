* a three-state inverter whose 20 kOhm driver the bench's 100 kOhm pull takes about 17% of VDD off its rail
.subckt tristate_weak A TE VGND VNB VPB VPWR Z
bdrive VGND Z i = (0.5 + 0.5 * tanh((v(TE) - 0.5 * v(VPWR)) / 0.002))
+ * ((0.5 - 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(VPWR) - v(Z)) / 20000
+ - (0.5 + 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(Z) - v(VGND)) / 20000)
.ends tristate_weak
