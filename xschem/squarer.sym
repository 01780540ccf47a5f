v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 200 0 180 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 -120 140 -120 {}
L 4 120 -90 140 -90 {}
L 4 120 -60 140 -60 {}
L 4 120 -30 140 -30 {}
L 4 120 0 140 0 {}
L 4 120 60 140 60 {}
L 4 120 90 140 90 {}
L 4 120 120 140 120 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
B 5 -142.5 -142.5 -137.5 -137.5 {name=g dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=in_a dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=in_b dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=pb dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=nd dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=out dir=inout}
B 5 137.5 -122.5 142.5 -117.5 {name=t0 dir=inout}
B 5 137.5 -92.5 142.5 -87.5 {name=t1 dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=t2 dir=inout}
B 5 137.5 -32.5 142.5 -27.5 {name=t3 dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=t4 dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=pu dir=inout}
B 5 137.5 87.5 142.5 92.5 {name=nu dir=inout}
B 5 137.5 117.5 142.5 122.5 {name=nuc dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 5 -215 0 0 0.2 0.2 {}
T {vdd} 5 -178 0 0 0.15 0.15 {}
T {vss} 5 165 0 0 0.15 0.15 {}
T {g} -115 -145 0 0 0.15 0.15 {}
T {in_a} -115 -105 0 0 0.15 0.15 {}
T {in_b} -115 -65 0 0 0.15 0.15 {}
T {pb} -115 -25 0 0 0.15 0.15 {}
T {nd} -115 15 0 0 0.15 0.15 {}
T {out} -115 55 0 0 0.15 0.15 {}
T {t0} 85 -125 0 0 0.15 0.15 {}
T {t1} 85 -95 0 0 0.15 0.15 {}
T {t2} 85 -65 0 0 0.15 0.15 {}
T {t3} 85 -35 0 0 0.15 0.15 {}
T {t4} 85 -5 0 0 0.15 0.15 {}
T {pu} 85 55 0 0 0.15 0.15 {}
T {nu} 85 85 0 0 0.15 0.15 {}
T {nuc} 85 115 0 0 0.15 0.15 {}
