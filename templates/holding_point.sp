alter vout dc = {{voltage}}
op
let voltage = v({{pin}})
let current = -i(vout)
echo "POINT {{key}} voltage=$&voltage current=$&current"
destroy all
