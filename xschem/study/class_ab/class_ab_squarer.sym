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
L 4 -140 -120 -120 -120 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 0 -120 0 {}
L 4 120 -60 140 -60 {}
L 4 120 60 140 60 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=g dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=pf dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=vc dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=c dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=out dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 5 -215 0 0 0.2 0.2 {}
T {vdd} 5 -178 0 0 0.15 0.15 {}
T {vss} 5 165 0 0 0.15 0.15 {}
T {g} -115 -125 0 0 0.15 0.15 {}
T {pf} -115 -65 0 0 0.15 0.15 {}
T {vc} -115 -5 0 0 0.15 0.15 {}
T {c} 85 -65 0 0 0.15 0.15 {}
T {out} 85 55 0 0 0.15 0.15 {}
T {Written by xschem/generator/study_class_ab.py, which holds the sizes; edit it, not this schematic.} -120 200 0 0 0.1 0.1 {}
