{{alterations}}
save {{saved}}
tran {{step}} {{stop}} 0 {{max_step}}
{{if_held}}let departure = v(victim_{{far}}) - {{rail}}
{{if_held}}let dmax = vecmax(departure)
{{if_held}}meas tran tmax max_at departure
{{if_held}}let dmin = vecmin(departure)
{{if_held}}meas tran tmin min_at departure
{{if_held}}echo "POINT {{key}}"
{{if_held}}print dmax
{{if_held}}print tmax
{{if_held}}print dmin
{{if_held}}print tmin
{{if_held}}echo "END {{key}}"
{{if_switching}}meas tran tin when v(victim_in)={{vin}} {{in_edge}}=1
{{if_switching}}meas tran tnear when v(victim_0)={{vout}} {{out_edge}}=LAST
{{if_switching}}meas tran tfar when v(victim_{{far}})={{vout}} {{out_edge}}=LAST
{{if_switching}}meas tran tlower when v(victim_{{far}})={{vlower}} {{out_edge}}=LAST
{{if_switching}}meas tran tupper when v(victim_{{far}})={{vupper}} {{out_edge}}=LAST
{{if_switching}}echo "POINT {{key}}"
{{if_switching}}print tin
{{if_switching}}print tnear
{{if_switching}}print tfar
{{if_switching}}print tlower
{{if_switching}}print tupper
{{if_switching}}echo "END {{key}}"
destroy all
