* ideal cascode12: the input sits at 0.5 V and the output sinks 2 Iin (1 + e), with e set by law
.subckt cascode12 in out vss
Vs in vss 0.5
Bout out vss I = 2 * i(Vs) * (1 + $law)
.ends
