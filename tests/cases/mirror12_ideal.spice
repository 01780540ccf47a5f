* ideal mirror12: the input sits at 0.5 V and the output sources 2 Iin (1 + e), with e set by law
.subckt mirror12 vdd in out vss
Vs in 0 0.5
Bout vdd out I = -2 * i(Vs) * (1 + $law)
.ends
