v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -220 140 -220 {}
L 4 140 -220 140 220 {}
L 4 140 220 -140 220 {}
L 4 -140 220 -140 -220 {}
L 4 0 -220 0 -240 {}
L 4 0 220 0 240 {}
L 4 -140 -180 -160 -180 {}
L 4 -140 -140 -160 -140 {}
L 4 -140 -100 -160 -100 {}
L 4 140 -60 160 -60 {}
L 4 140 -42 160 -42 {}
L 4 140 -24 160 -24 {}
L 4 140 -6 160 -6 {}
L 4 140 12 160 12 {}
L 4 140 30 160 30 {}
L 4 140 48 160 48 {}
L 4 140 66 160 66 {}
L 4 140 84 160 84 {}
L 4 140 102 160 102 {}
L 4 140 120 160 120 {}
L 4 140 138 160 138 {}
L 4 140 156 160 156 {}
L 4 140 174 160 174 {}
L 4 140 192 160 192 {}
L 4 140 -180 160 -180 {}
B 5 -2.5 -242.5 2.5 -237.5 {name=vdd dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout}
B 5 -162.5 -182.5 -157.5 -177.5 {name=ib dir=inout}
B 5 -162.5 -142.5 -157.5 -137.5 {name=ix dir=inout}
B 5 -162.5 -102.5 -157.5 -97.5 {name=iy dir=inout}
B 5 157.5 -62.5 162.5 -57.5 {name=t1_0 dir=inout}
B 5 157.5 -44.5 162.5 -39.5 {name=t1_1 dir=inout}
B 5 157.5 -26.5 162.5 -21.5 {name=t1_2 dir=inout}
B 5 157.5 -8.5 162.5 -3.5 {name=t1_3 dir=inout}
B 5 157.5 9.5 162.5 14.5 {name=t1_4 dir=inout}
B 5 157.5 27.5 162.5 32.5 {name=t2_0 dir=inout}
B 5 157.5 45.5 162.5 50.5 {name=t2_1 dir=inout}
B 5 157.5 63.5 162.5 68.5 {name=t2_2 dir=inout}
B 5 157.5 81.5 162.5 86.5 {name=t2_3 dir=inout}
B 5 157.5 99.5 162.5 104.5 {name=t2_4 dir=inout}
B 5 157.5 117.5 162.5 122.5 {name=t3_0 dir=inout}
B 5 157.5 135.5 162.5 140.5 {name=t3_1 dir=inout}
B 5 157.5 153.5 162.5 158.5 {name=t3_2 dir=inout}
B 5 157.5 171.5 162.5 176.5 {name=t3_3 dir=inout}
B 5 157.5 189.5 162.5 194.5 {name=t3_4 dir=inout}
B 5 157.5 -182.5 162.5 -177.5 {name=iout dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 5 -235 0 0 0.2 0.2 {}
T {vdd} 5 -218 0 0 0.15 0.15 {}
T {vss} 5 205 0 0 0.15 0.15 {}
T {ib} -135 -185 0 0 0.15 0.15 {}
T {ix} -135 -145 0 0 0.15 0.15 {}
T {iy} -135 -105 0 0 0.15 0.15 {}
T {t1_0} 95 -65 0 0 0.15 0.15 {}
T {t1_1} 95 -47 0 0 0.15 0.15 {}
T {t1_2} 95 -29 0 0 0.15 0.15 {}
T {t1_3} 95 -11 0 0 0.15 0.15 {}
T {t1_4} 95 7 0 0 0.15 0.15 {}
T {t2_0} 95 25 0 0 0.15 0.15 {}
T {t2_1} 95 43 0 0 0.15 0.15 {}
T {t2_2} 95 61 0 0 0.15 0.15 {}
T {t2_3} 95 79 0 0 0.15 0.15 {}
T {t2_4} 95 97 0 0 0.15 0.15 {}
T {t3_0} 95 115 0 0 0.15 0.15 {}
T {t3_1} 95 133 0 0 0.15 0.15 {}
T {t3_2} 95 151 0 0 0.15 0.15 {}
T {t3_3} 95 169 0 0 0.15 0.15 {}
T {t3_4} 95 187 0 0 0.15 0.15 {}
T {iout} 95 -185 0 0 0.15 0.15 {}
