* ideal tlquad: a and c pass their currents to d1 and d4, and b splits as an exact loop would,
* except that I2 carries a factor (1 + e), with e set by law. The rest of b's current goes to vss.
* The tolerances are tightened so that the loop of current-controlled sources settles to 1e-6.
.option reltol=1e-6 abstol=1e-15
.subckt tlquad g a b c d1 d2 d3 d4 vss
Va a d1 0
Vc c d4 0
Vb b split 0
B2 split d2 I = i(Vb) * i(Vc) / (i(Va) + i(Vc)) * (1 + $law)
B3 split d3 I = i(Vb) * i(Va) / (i(Va) + i(Vc))
Vrest split vss 0
.ends
