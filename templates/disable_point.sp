alter @va[pwl] = [ 0 {{v0}} {{t0}} {{v0}} {{t1}} {{v1}} 1000 {{v1}} ]
alter cload = {{load}}
tran {{step}} {{stop}} 0 {{max_step}}
meas tran zstart find v({{pin_node}}) at={{t0}}
let ztarget = zstart {{move_sign}} {{move}}
meas tran tin when v({{related_node}})={{vin}} {{in_edge}}=1
meas tran tout when v({{pin_node}})=$&ztarget {{out_edge}}=1
echo "POINT {{key}}"
print zstart
print tin
print tout
echo "END {{key}}"
destroy all
