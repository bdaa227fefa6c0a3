alter vin dc = {{input}}
alter vout dc = {{output}}
echo "POINT {{key}}"
let input = @vin[dc]
print input
let output = @vout[dc]
print output
alter vin acmag = 1
alter vout acmag = 0
ac lin 1 {{frequency}} {{frequency}}
let input_capacitance = imag(-i(vin)) / {{omega}}
print input_capacitance
let miller_output = imag(i(vout)) / {{omega}}
print miller_output
alter vin acmag = 0
alter vout acmag = 1
ac lin 1 {{frequency}} {{frequency}}
let miller_input = imag(i(vin)) / {{omega}}
print miller_input
let output_capacitance = imag(-i(vout)) / {{omega}}
print output_capacitance
echo "END {{key}}"
destroy all
