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
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
B 5 -142.5 -142.5 -137.5 -137.5 {name=g dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=in dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=pb dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=nd dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=out dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 5 -215 0 0 0.2 0.2 {}
T {vdd} 5 -178 0 0 0.15 0.15 {}
T {vss} 5 165 0 0 0.15 0.15 {}
T {g} -115 -145 0 0 0.15 0.15 {}
T {in} -115 -105 0 0 0.15 0.15 {}
T {pb} -115 -65 0 0 0.15 0.15 {}
T {nd} -115 -25 0 0 0.15 0.15 {}
T {out} -115 15 0 0 0.15 0.15 {}
