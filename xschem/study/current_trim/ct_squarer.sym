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
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 120 -120 140 -120 {}
L 4 120 -60 140 -60 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=g dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=refc dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=ref4 dir=inout}
B 5 137.5 -122.5 142.5 -117.5 {name=out dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=p dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 5 -215 0 0 0.2 0.2 {}
T {vdd} 5 -178 0 0 0.15 0.15 {}
T {vss} 5 165 0 0 0.15 0.15 {}
T {g} -115 -125 0 0 0.15 0.15 {}
T {refc} -115 -85 0 0 0.15 0.15 {}
T {ref4} -115 -45 0 0 0.15 0.15 {}
T {out} 85 -125 0 0 0.15 0.15 {}
T {p} 85 -65 0 0 0.15 0.15 {}
T {Written by xschem/generator/study_current_trim.py} -120 190 0 0 0.15 0.15 {}
