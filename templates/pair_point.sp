{{alterations}}
save {{saved}}
tran {{step}} {{stop}} 0 {{max_step}}
{{if_held}}meas tran vmax max v(victim_{{far}})
{{if_held}}meas tran tmax max_at v(victim_{{far}})
{{if_held}}meas tran vmin min v(victim_{{far}})
{{if_held}}meas tran tmin min_at v(victim_{{far}})
{{if_held}}echo "POINT {{key}} vmax=$&vmax tmax=$&tmax vmin=$&vmin tmin=$&tmin"
{{if_switching}}meas tran tin when v(victim_in)={{vin}} {{in_edge}}=1
{{if_switching}}meas tran tnear when v(victim_0)={{vout}} {{out_edge}}=LAST
{{if_switching}}meas tran tfar when v(victim_{{far}})={{vout}} {{out_edge}}=LAST
{{if_switching}}meas tran tlower when v(victim_{{far}})={{vlower}} {{out_edge}}=LAST
{{if_switching}}meas tran tupper when v(victim_{{far}})={{vupper}} {{out_edge}}=LAST
{{if_switching}}echo "POINT {{key}} tin=$&tin tnear=$&tnear tfar=$&tfar tlower=$&tlower tupper=$&tupper"
destroy all
