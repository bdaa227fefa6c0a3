echo "POINT {{key}}"
let current = currents{{at}}
print current
let input = inputs{{at}}
print input
let output = outputs{{at}}
print output
echo "END {{key}}"
