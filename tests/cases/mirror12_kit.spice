* mirror12 from kit devices: each unit is three gates in series, A one unit, B two
* Vgate carries the gate current drawn from node in.
.subckt mirror12 vdd in out vss
Vgate in gate 0
XA1 a1 gate vdd vdd sg13_lv_pmos w=6u l=8.3u ng=1 m=1
XA2 a2 gate a1 vdd sg13_lv_pmos w=6u l=8.3u ng=1 m=1
XA3 in gate a2 vdd sg13_lv_pmos w=6u l=8.3u ng=1 m=1
XB1 b1 gate vdd vdd sg13_lv_pmos w=6u l=8.3u ng=1 m=1
XB2 b2 gate b1 vdd sg13_lv_pmos w=6u l=8.3u ng=1 m=1
XB3 out gate b2 vdd sg13_lv_pmos w=6u l=8.3u ng=1 m=1
XC1 c1 gate vdd vdd sg13_lv_pmos w=6u l=8.3u ng=1 m=1
XC2 c2 gate c1 vdd sg13_lv_pmos w=6u l=8.3u ng=1 m=1
XC3 out gate c2 vdd sg13_lv_pmos w=6u l=8.3u ng=1 m=1
.ends
