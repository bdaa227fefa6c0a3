* a three-state inverter standing in for einvp_2: with TE high, Z is pulled to the opposite of A through
* 1 kOhm; with TE low, Z is left to the bench. Both switches turn over within a few mV of half the supply
.subckt tristate_standin A TE VGND VNB VPB VPWR Z
bdrive VGND Z i = (0.5 + 0.5 * tanh((v(TE) - 0.5 * v(VPWR)) / 0.002))
+ * ((0.5 - 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(VPWR) - v(Z)) / 1000
+ - (0.5 + 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(Z) - v(VGND)) / 1000)
.ends tristate_standin
