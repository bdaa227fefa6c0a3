* model library of the reach test
.lib first
.include "one.spice"
.lib "top.lib" shared
.endl first

.lib second
.include "two.spice"
.endl second

.lib shared
.include "six.spice"
.endl shared

.lib broken
.include "absent.spice"
.endl broken
