alter vout dc = {{voltage}}
op
let voltage = v({{pin}})
let current = -i(vout)
echo "POINT {{key}}"
print voltage
print current
echo "END {{key}}"
destroy all
