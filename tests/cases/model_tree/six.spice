* six
.param six=6
