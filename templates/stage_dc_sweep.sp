dc vout {{output_start}} {{output_stop}} {{output_step}} vin {{input_start}} {{input_stop}} {{input_step}}
let currents = -i(vout)
let inputs = v({{input_node}})
let outputs = v({{output_node}})
{{points}}
destroy all
