* two
.param two=2
