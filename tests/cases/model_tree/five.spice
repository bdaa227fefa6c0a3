* five
.param five=5
