* two stand-ins whose input capacitance differs by edge: 10 fF from A to VGND and 5 fF from A to the
* inverted output X. miller_rise_standin pulls X down through 100 Ohm as soon as A crosses half the supply,
* but pulls it up only once a copy of A lagging by 500 ps has crossed too, long after the input ramp.
* miller_fall_standin is the mirror. X floats between the two pulls
.subckt miller_rise_standin A VGND VNB VPB VPWR X
cg A VGND 10f
cm A X 5f
blag copy VGND v = v(A)
rlag copy lag 10k
clag lag VGND 50f
bdown X VGND i = (0.5 + 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(X) - v(VGND)) / 100
bup VPWR X i = (0.5 - 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002))
+ * (0.5 - 0.5 * tanh((v(lag) - 0.5 * v(VPWR)) / 0.002)) * (v(VPWR) - v(X)) / 100
.ends miller_rise_standin
.subckt miller_fall_standin A VGND VNB VPB VPWR X
cg A VGND 10f
cm A X 5f
blag copy VGND v = v(A)
rlag copy lag 10k
clag lag VGND 50f
bup VPWR X i = (0.5 - 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(VPWR) - v(X)) / 100
bdown X VGND i = (0.5 + 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002))
+ * (0.5 + 0.5 * tanh((v(lag) - 0.5 * v(VPWR)) / 0.002)) * (v(X) - v(VGND)) / 100
.ends miller_fall_standin
