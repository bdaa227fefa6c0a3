alter @va[pwl] = [ 0 {{v0}} {{t0}} {{v0}} {{t1}} {{v1}} 1000 {{v1}} ]
tran {{step}} {{stop}} 0 {{max_step}}
meas tran charge integ i(va) from={{t0}} to={{t1}}
echo "POINT {{key}}"
print charge
echo "END {{key}}"
destroy all
