v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-A squarer at half the baseline's loop currents: I1 = I2 = k (u + IC), I3 = 4 k IB, I4 = k (u + IC)^2/(4 IB), k = 1/2.} -60 -360 0 0 0.3 0.3 {}
T {The loop from d3 through MN, MP and MF into c holds M3 at 4 k IB, and MO copies k I4 to out. p is a pin so that squarer 3} -60 -330 0 0 0.3 0.3 {}
T {can take a second copy and reach I4 at full scale. There is no trim inside the squarer, and the sources of M1 to M4 (a, b, c)} -60 -300 0 0 0.3 0.3 {}
T {hold only the loop devices, their feeds and their dummies. Every loop device sits in its own well.} -60 -270 0 0 0.3 0.3 {}
T {Written by xschem/generator/study_current_trim.py, which holds the sizes; edit it, not this schematic.} -60 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MC0
l=10u
w=10u
ng=1
m=24
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=refc}
C {lab_pin.sym} 20 0 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 2 0 {name=l4 lab=refc}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MC1
l=10u
w=10u
ng=1
m=24
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=refc}
C {lab_pin.sym} 220 0 2 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -30 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 30 2 0 {name=l8 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MC2
l=10u
w=10u
ng=1
m=24
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=refc}
C {lab_pin.sym} 420 0 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -30 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 30 2 0 {name=l12 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MB0
l=10u
w=10u
ng=1
m=24
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=ref4}
C {lab_pin.sym} 620 0 2 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 -30 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 30 2 0 {name=l16 lab=ref4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MB1
l=10u
w=10u
ng=1
m=24
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=ref4}
C {lab_pin.sym} 820 0 2 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -30 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 30 2 0 {name=l20 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MB2
l=10u
w=10u
ng=1
m=24
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=ref4}
C {lab_pin.sym} 1020 0 2 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 -30 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 30 2 0 {name=l24 lab=nd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP
l=10u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=p}
C {lab_pin.sym} 1220 0 2 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 -30 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 30 2 0 {name=l28 lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MF
l=10u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=p}
C {lab_pin.sym} 1420 0 2 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1420 -30 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1420 30 2 0 {name=l32 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MO
l=10u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 0 0 0 {name=l33 lab=p}
C {lab_pin.sym} 1620 0 2 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1620 -30 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 30 2 0 {name=l36 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1
l=5u
w=10u
ng=1
m=48
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l37 lab=g}
C {lab_pin.sym} 20 300 2 0 {name=l38 lab=a}
C {lab_pin.sym} 20 270 2 0 {name=l39 lab=a}
C {lab_pin.sym} 20 330 2 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M2
l=5u
w=10u
ng=1
m=48
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 300 0 0 {name=l41 lab=a}
C {lab_pin.sym} 220 300 2 0 {name=l42 lab=b}
C {lab_pin.sym} 220 270 2 0 {name=l43 lab=b}
C {lab_pin.sym} 220 330 2 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M3
l=5u
w=10u
ng=1
m=48
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 300 0 0 {name=l45 lab=c}
C {lab_pin.sym} 420 300 2 0 {name=l46 lab=b}
C {lab_pin.sym} 420 270 2 0 {name=l47 lab=b}
C {lab_pin.sym} 420 330 2 0 {name=l48 lab=d3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M4
l=5u
w=10u
ng=1
m=48
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 300 0 0 {name=l49 lab=g}
C {lab_pin.sym} 620 300 2 0 {name=l50 lab=c}
C {lab_pin.sym} 620 270 2 0 {name=l51 lab=c}
C {lab_pin.sym} 620 330 2 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MDA
l=5u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 300 0 0 {name=l53 lab=a}
C {lab_pin.sym} 820 300 2 0 {name=l54 lab=a}
C {lab_pin.sym} 820 270 2 0 {name=l55 lab=a}
C {lab_pin.sym} 820 330 2 0 {name=l56 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MDB
l=5u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 300 0 0 {name=l57 lab=b}
C {lab_pin.sym} 1020 300 2 0 {name=l58 lab=b}
C {lab_pin.sym} 1020 270 2 0 {name=l59 lab=b}
C {lab_pin.sym} 1020 330 2 0 {name=l60 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MDC
l=5u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 300 0 0 {name=l61 lab=c}
C {lab_pin.sym} 1220 300 2 0 {name=l62 lab=c}
C {lab_pin.sym} 1220 270 2 0 {name=l63 lab=c}
C {lab_pin.sym} 1220 330 2 0 {name=l64 lab=c}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS0
l=10u
w=10u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=nd}
C {lab_pin.sym} 20 600 2 0 {name=l66 lab=vss}
C {lab_pin.sym} 20 570 2 0 {name=l67 lab=nd}
C {lab_pin.sym} 20 630 2 0 {name=l68 lab=s0a}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MS0A
l=10u
w=6u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 600 0 0 {name=l69 lab=nd}
C {lab_pin.sym} 220 600 2 0 {name=l70 lab=vss}
C {lab_pin.sym} 220 570 2 0 {name=l71 lab=s0a}
C {lab_pin.sym} 220 630 2 0 {name=l72 lab=s0b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MS0B
l=10u
w=6u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 600 0 0 {name=l73 lab=nd}
C {lab_pin.sym} 420 600 2 0 {name=l74 lab=vss}
C {lab_pin.sym} 420 570 2 0 {name=l75 lab=s0b}
C {lab_pin.sym} 420 630 2 0 {name=l76 lab=s0c}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MS0C
l=10u
w=6u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 600 0 0 {name=l77 lab=nd}
C {lab_pin.sym} 620 600 2 0 {name=l78 lab=vss}
C {lab_pin.sym} 620 570 2 0 {name=l79 lab=s0c}
C {lab_pin.sym} 620 630 2 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MS1
l=10u
w=10u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 600 0 0 {name=l81 lab=nd}
C {lab_pin.sym} 820 600 2 0 {name=l82 lab=vss}
C {lab_pin.sym} 820 570 2 0 {name=l83 lab=d3}
C {lab_pin.sym} 820 630 2 0 {name=l84 lab=s1a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MS1A
l=10u
w=6u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 600 0 0 {name=l85 lab=nd}
C {lab_pin.sym} 1020 600 2 0 {name=l86 lab=vss}
C {lab_pin.sym} 1020 570 2 0 {name=l87 lab=s1a}
C {lab_pin.sym} 1020 630 2 0 {name=l88 lab=s1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MS1B
l=10u
w=6u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 600 0 0 {name=l89 lab=nd}
C {lab_pin.sym} 1220 600 2 0 {name=l90 lab=vss}
C {lab_pin.sym} 1220 570 2 0 {name=l91 lab=s1b}
C {lab_pin.sym} 1220 630 2 0 {name=l92 lab=s1c}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MS1C
l=10u
w=6u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 600 0 0 {name=l93 lab=nd}
C {lab_pin.sym} 1420 600 2 0 {name=l94 lab=vss}
C {lab_pin.sym} 1420 570 2 0 {name=l95 lab=s1c}
C {lab_pin.sym} 1420 630 2 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 600 0 0 {name=l97 lab=d3}
C {lab_pin.sym} 1620 600 2 0 {name=l98 lab=vss}
C {lab_pin.sym} 1620 570 2 0 {name=l99 lab=p}
C {lab_pin.sym} 1620 630 2 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CC
model=cap_cmim
w=60.0e-6
l=60.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 570 2 0 {name=l101 lab=d3}
C {lab_pin.sym} 1800 630 2 0 {name=l102 lab=vss}
C {iopin.sym} -200 -100 2 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -60 2 0 {name=p2 lab=vss}
C {iopin.sym} -200 -20 2 0 {name=p3 lab=g}
C {iopin.sym} -200 20 2 0 {name=p4 lab=refc}
C {iopin.sym} -200 60 2 0 {name=p5 lab=ref4}
C {iopin.sym} -200 100 2 0 {name=p6 lab=out}
C {iopin.sym} -200 140 2 0 {name=p7 lab=p}
