* three, its include named from its own folder
.param three=3
.INCLUDE '../five.spice'
