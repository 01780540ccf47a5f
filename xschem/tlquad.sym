v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=g dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=a dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=b dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=c dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=d1 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=d2 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=d3 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=d4 dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 5 -95 0 0 0.2 0.2 {}
T {g} -75 -65 0 0 0.15 0.15 {}
T {a} -75 -25 0 0 0.15 0.15 {}
T {b} -75 15 0 0 0.15 0.15 {}
T {c} -75 55 0 0 0.15 0.15 {}
T {d1} 55 -65 0 0 0.15 0.15 {}
T {d2} 55 -25 0 0 0.15 0.15 {}
T {d3} 55 15 0 0 0.15 0.15 {}
T {d4} 55 55 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
