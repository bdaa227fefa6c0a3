alter @va[pwl] = [ 0 {{v0}} {{t0}} {{v0}} {{t1}} {{v1}} 1000 {{v1}} ]
alter cload = {{load}}
tran {{step}} {{stop}} 0 {{max_step}}
meas tran zstart find v({{pin_node}}) at={{t0}}
meas tran tin when v({{related_node}})={{vin}} {{in_edge}}=1
meas tran tout when v({{pin_node}})={{vout}} {{out_edge}}=LAST
meas tran tlower when v({{pin_node}})={{vlower}} {{out_edge}}=LAST
meas tran tupper when v({{pin_node}})={{vupper}} {{out_edge}}=LAST
echo "POINT {{key}}"
print zstart
print tin
print tout
print tlower
print tupper
echo "END {{key}}"
destroy all
