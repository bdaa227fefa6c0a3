* a 10 fF capacitor from A to VGND standing in for a cell, with a wire from A to X
.subckt capacitor_standin A VGND VNB VPB VPWR X
c1 A VGND 10f
r1 A X 1k
.ends capacitor_standin
