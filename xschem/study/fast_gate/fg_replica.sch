v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fg_square at half scale and zero input, without a trim: every device carries half the fingers or half the W/L of its} -60 -360 0 0 0.3 0.3 {}
T {counterpart, so it works at the same current densities and node voltages. Its k I4 / 2 sets the pedestal, so whatever} -60 -330 0 0 0.3 0.3 {}
T {drifts with the corner in every squarer at zero input drifts in the pedestal too.} -60 -300 0 0 0.3 0.3 {}
T {The sources of M1 to M4 (a, b, c) hold only the loop devices, their feeds and their dummies, and every loop device sits in its own well.} -60 -270 0 0 0.3 0.3 {}
T {Written by xschem/generator/study_fast_gate.py, which holds the sizes; edit it, not this schematic.} -60 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MXA
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 0 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 2 0 {name=l4 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MXB
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 220 0 2 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -30 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 30 2 0 {name=l8 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MB1
l=10u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 420 0 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -30 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 30 2 0 {name=l12 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=p}
C {lab_pin.sym} 620 0 2 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 -30 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 30 2 0 {name=l16 lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MF
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=p}
C {lab_pin.sym} 820 0 2 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -30 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 30 2 0 {name=l20 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MO
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=p}
C {lab_pin.sym} 1020 0 2 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 -30 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 30 2 0 {name=l24 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1
l=1u
w=8u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=g}
C {lab_pin.sym} 20 300 2 0 {name=l26 lab=a}
C {lab_pin.sym} 20 270 2 0 {name=l27 lab=a}
C {lab_pin.sym} 20 330 2 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M2
l=1u
w=8u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 300 0 0 {name=l29 lab=a}
C {lab_pin.sym} 220 300 2 0 {name=l30 lab=b}
C {lab_pin.sym} 220 270 2 0 {name=l31 lab=b}
C {lab_pin.sym} 220 330 2 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M3
l=1u
w=8u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 300 0 0 {name=l33 lab=c}
C {lab_pin.sym} 420 300 2 0 {name=l34 lab=b}
C {lab_pin.sym} 420 270 2 0 {name=l35 lab=b}
C {lab_pin.sym} 420 330 2 0 {name=l36 lab=d3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M4
l=1u
w=8u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 300 0 0 {name=l37 lab=g}
C {lab_pin.sym} 620 300 2 0 {name=l38 lab=c}
C {lab_pin.sym} 620 270 2 0 {name=l39 lab=c}
C {lab_pin.sym} 620 330 2 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MDA
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 300 0 0 {name=l41 lab=a}
C {lab_pin.sym} 820 300 2 0 {name=l42 lab=a}
C {lab_pin.sym} 820 270 2 0 {name=l43 lab=a}
C {lab_pin.sym} 820 330 2 0 {name=l44 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MDB
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 300 0 0 {name=l45 lab=b}
C {lab_pin.sym} 1020 300 2 0 {name=l46 lab=b}
C {lab_pin.sym} 1020 270 2 0 {name=l47 lab=b}
C {lab_pin.sym} 1020 330 2 0 {name=l48 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MDC
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=c}
C {lab_pin.sym} 1220 300 2 0 {name=l50 lab=c}
C {lab_pin.sym} 1220 270 2 0 {name=l51 lab=c}
C {lab_pin.sym} 1220 330 2 0 {name=l52 lab=c}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS1
l=2u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l53 lab=nd}
C {lab_pin.sym} 20 600 2 0 {name=l54 lab=vss}
C {lab_pin.sym} 20 570 2 0 {name=l55 lab=d3}
C {lab_pin.sym} 20 630 2 0 {name=l56 lab=s1a}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MS1A
l=2u
w=0.15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 600 0 0 {name=l57 lab=nd}
C {lab_pin.sym} 220 600 2 0 {name=l58 lab=vss}
C {lab_pin.sym} 220 570 2 0 {name=l59 lab=s1a}
C {lab_pin.sym} 220 630 2 0 {name=l60 lab=s1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MS1B
l=2u
w=0.15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 600 0 0 {name=l61 lab=nd}
C {lab_pin.sym} 420 600 2 0 {name=l62 lab=vss}
C {lab_pin.sym} 420 570 2 0 {name=l63 lab=s1b}
C {lab_pin.sym} 420 630 2 0 {name=l64 lab=s1c}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MS1C
l=2u
w=0.15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 600 0 0 {name=l65 lab=nd}
C {lab_pin.sym} 620 600 2 0 {name=l66 lab=vss}
C {lab_pin.sym} 620 570 2 0 {name=l67 lab=s1c}
C {lab_pin.sym} 620 630 2 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN
l=16u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 600 0 0 {name=l69 lab=d3}
C {lab_pin.sym} 820 600 2 0 {name=l70 lab=vss}
C {lab_pin.sym} 820 570 2 0 {name=l71 lab=p}
C {lab_pin.sym} 820 630 2 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CC
model=cap_cmim
w=8.5e-6
l=8.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 570 2 0 {name=l73 lab=d3}
C {lab_pin.sym} 1000 630 2 0 {name=l74 lab=vss}
C {iopin.sym} -200 -100 2 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -60 2 0 {name=p2 lab=vss}
C {iopin.sym} -200 -20 2 0 {name=p3 lab=g}
C {iopin.sym} -200 20 2 0 {name=p4 lab=in}
C {iopin.sym} -200 60 2 0 {name=p5 lab=pb}
C {iopin.sym} -200 100 2 0 {name=p6 lab=nd}
C {iopin.sym} -200 140 2 0 {name=p7 lab=out}
