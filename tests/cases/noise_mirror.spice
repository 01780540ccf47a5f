* a 200 nA PMOS mirror on the multiplier's pins, for the noise bench
* The reference current is ideal and noiseless, so the output carries the noise of the two devices.
.subckt multiplier vdd vss ib ix iy t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4 iout
Vib ib vss 0.3
Vix ix vss 0.5
Viy iy vss 0.5
Iref gate vss 200n
XM1 gate gate vdd vdd sg13_lv_pmos w=4u l=10u ng=1 m=1
XM2 iout gate vdd vdd sg13_lv_pmos w=4u l=10u ng=1 m=1
.ends
