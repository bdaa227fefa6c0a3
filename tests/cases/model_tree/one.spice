* one
.param one=1
.include "deeper/three.spice"
