* session check: a circuit whose transient runs away, loaded in pipe mode with no control block
* The B source pushes current into its own node and grows e-fold every millivolt, so every tran aborts.
.option seed=1
vin in 0 pwl(0 0 10p 1)
r1 in out 1k
c1 out 0 1f
b1 0 out i=1m*exp(1000*v(out))
.end
