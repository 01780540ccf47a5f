v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=g dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=refc dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=ref4 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 5 -95 0 0 0.2 0.2 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {g} -75 -35 0 0 0.15 0.15 {}
T {refc} -75 -5 0 0 0.15 0.15 {}
T {ref4} -75 25 0 0 0.15 0.15 {}
T {out} 55 -5 0 0 0.15 0.15 {}
