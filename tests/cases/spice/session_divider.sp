* session check: a divider whose lower resistor is changed between trials
.option seed=1
vin in 0 1
r1 in out 1k
r2 out 0 1k
.end
