* an ideal switch behind two resistors standing in for a buffer: A high pulls X up through 1.5 kOhm,
* A low pulls X down through 1 kOhm; the switch turns over within a few mV of half the supply
.subckt switch_standin A VGND VNB VPB VPWR X
bswitch VGND X i = (0.5 + 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(VPWR) - v(X)) / 1500
+ - (0.5 - 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 0.002)) * (v(X) - v(VGND)) / 1000
.ends switch_standin
