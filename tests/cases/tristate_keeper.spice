* three-state inverters whose output, once off, is held through 1 Ohm at a set share of VDD above ground.
* With A high, Z is driven low through 1 Ohm while TE is high. Against a 100 kOhm pull toward VDD, Z then
* moves from about 1e-5 of VDD to about that share: 9.9% (short) and 10.1% (past) of VDD
.subckt tristate_keeper_short A TE VGND VNB VPB VPWR Z
bdrive VGND Z i = (0.5 + 0.5 * tanh((v(TE) - 0.5 * v(VPWR)) / 0.002))
+ * ((0.5 - 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(VPWR) - v(Z))
+ - (0.5 + 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(Z) - v(VGND)))
+ + (0.5 - 0.5 * tanh((v(TE) - 0.5 * v(VPWR)) / 0.002)) * (0.099 * (v(VPWR) - v(VGND)) + v(VGND) - v(Z))
.ends tristate_keeper_short
.subckt tristate_keeper_past A TE VGND VNB VPB VPWR Z
bdrive VGND Z i = (0.5 + 0.5 * tanh((v(TE) - 0.5 * v(VPWR)) / 0.002))
+ * ((0.5 - 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(VPWR) - v(Z))
+ - (0.5 + 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(Z) - v(VGND)))
+ + (0.5 - 0.5 * tanh((v(TE) - 0.5 * v(VPWR)) / 0.002)) * (0.101 * (v(VPWR) - v(VGND)) + v(VGND) - v(Z))
.ends tristate_keeper_past
