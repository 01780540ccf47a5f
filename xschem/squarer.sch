v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-A squarer with its loop at k = 1/4 of IB's scale, output k I4 sourced by MO.} -60 -360 0 0 0.3 0.3 {}
T {MXA, MXB copy the input diode on in_a into a and b, MYA, MYB the one on in_b, so I1 = I2 = k (IC - u). MB1 adds 4 k IB into b,} -60 -330 0 0 0.3 0.3 {}
T {and MS1 under d3 is a copy of the shared sink reference nd. MN closes the loop through MP and MF, so I4 = I1 I2 / I3.} -60 -300 0 0 0.3 0.3 {}
T {RT (rppd, about 600 kohm) feeds the gate of M1 from g, and the DAC drives (code - 16) units of IB/192 through it and nothing else.} -60 -270 0 0 0.3 0.3 {}
T {The sources of M1 to M4 (a, b, c) hold only the loop devices, their feeds and their dummies, and every loop device sits in its own well.} -60 -240 0 0 0.3 0.3 {}
T {Written by xschem/generator/multiplier.py, which holds the sizes; edit it, not this schematic.} -60 -210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MXA
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in_a}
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
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=in_a}
C {lab_pin.sym} 220 0 2 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -30 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 30 2 0 {name=l8 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MYA
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=in_b}
C {lab_pin.sym} 420 0 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -30 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 30 2 0 {name=l12 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MYB
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=in_b}
C {lab_pin.sym} 620 0 2 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 -30 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 30 2 0 {name=l16 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MB1
l=10u
w=10u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 820 0 2 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -30 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 30 2 0 {name=l20 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP
l=1u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=p}
C {lab_pin.sym} 1020 0 2 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 -30 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 30 2 0 {name=l24 lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MF
l=1u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=p}
C {lab_pin.sym} 1220 0 2 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 -30 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 30 2 0 {name=l28 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MO
l=1u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=p}
C {lab_pin.sym} 1420 0 2 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1420 -30 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1420 30 2 0 {name=l32 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1
l=1u
w=8u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=gt}
C {lab_pin.sym} 20 300 2 0 {name=l34 lab=a}
C {lab_pin.sym} 20 270 2 0 {name=l35 lab=a}
C {lab_pin.sym} 20 330 2 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M2
l=1u
w=8u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 300 0 0 {name=l37 lab=a}
C {lab_pin.sym} 220 300 2 0 {name=l38 lab=b}
C {lab_pin.sym} 220 270 2 0 {name=l39 lab=b}
C {lab_pin.sym} 220 330 2 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M3
l=1u
w=8u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 300 0 0 {name=l41 lab=c}
C {lab_pin.sym} 420 300 2 0 {name=l42 lab=b}
C {lab_pin.sym} 420 270 2 0 {name=l43 lab=b}
C {lab_pin.sym} 420 330 2 0 {name=l44 lab=d3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M4
l=1u
w=8u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 300 0 0 {name=l45 lab=g}
C {lab_pin.sym} 620 300 2 0 {name=l46 lab=c}
C {lab_pin.sym} 620 270 2 0 {name=l47 lab=c}
C {lab_pin.sym} 620 330 2 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MDA
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 300 0 0 {name=l49 lab=a}
C {lab_pin.sym} 820 300 2 0 {name=l50 lab=a}
C {lab_pin.sym} 820 270 2 0 {name=l51 lab=a}
C {lab_pin.sym} 820 330 2 0 {name=l52 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MDB
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 300 0 0 {name=l53 lab=b}
C {lab_pin.sym} 1020 300 2 0 {name=l54 lab=b}
C {lab_pin.sym} 1020 270 2 0 {name=l55 lab=b}
C {lab_pin.sym} 1020 330 2 0 {name=l56 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MDC
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 300 0 0 {name=l57 lab=c}
C {lab_pin.sym} 1220 300 2 0 {name=l58 lab=c}
C {lab_pin.sym} 1220 270 2 0 {name=l59 lab=c}
C {lab_pin.sym} 1220 330 2 0 {name=l60 lab=c}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS1
l=10u
w=10u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l61 lab=nd}
C {lab_pin.sym} 20 600 2 0 {name=l62 lab=vss}
C {lab_pin.sym} 20 570 2 0 {name=l63 lab=d3}
C {lab_pin.sym} 20 630 2 0 {name=l64 lab=s1a}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MS1A
l=10u
w=0.75u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 600 0 0 {name=l65 lab=nd}
C {lab_pin.sym} 220 600 2 0 {name=l66 lab=vss}
C {lab_pin.sym} 220 570 2 0 {name=l67 lab=s1a}
C {lab_pin.sym} 220 630 2 0 {name=l68 lab=s1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MS1B
l=10u
w=0.75u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 600 0 0 {name=l69 lab=nd}
C {lab_pin.sym} 420 600 2 0 {name=l70 lab=vss}
C {lab_pin.sym} 420 570 2 0 {name=l71 lab=s1b}
C {lab_pin.sym} 420 630 2 0 {name=l72 lab=s1c}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MS1C
l=10u
w=0.75u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 600 0 0 {name=l73 lab=nd}
C {lab_pin.sym} 620 600 2 0 {name=l74 lab=vss}
C {lab_pin.sym} 620 570 2 0 {name=l75 lab=s1c}
C {lab_pin.sym} 620 630 2 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN
l=8u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 600 0 0 {name=l77 lab=d3}
C {lab_pin.sym} 820 600 2 0 {name=l78 lab=vss}
C {lab_pin.sym} 820 570 2 0 {name=l79 lab=p}
C {lab_pin.sym} 820 630 2 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CC
model=cap_cmim
w=12.0e-6
l=12.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 570 2 0 {name=l81 lab=d3}
C {lab_pin.sym} 1000 630 2 0 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RT
w=0.5e-6
l=36e-6
model=rppd
body=vss
spiceprefix=X
b=31
m=1
}
C {lab_pin.sym} 0 870 2 0 {name=l83 lab=g}
C {lab_pin.sym} 0 930 2 0 {name=l84 lab=gt}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MNFC
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 900 0 0 {name=l85 lab=nuc}
C {lab_pin.sym} 220 900 2 0 {name=l86 lab=vss}
C {lab_pin.sym} 220 870 2 0 {name=l87 lab=gt}
C {lab_pin.sym} 220 930 2 0 {name=l88 lab=xnf}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNF
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 900 0 0 {name=l89 lab=nu}
C {lab_pin.sym} 420 900 2 0 {name=l90 lab=vss}
C {lab_pin.sym} 420 870 2 0 {name=l91 lab=xnf}
C {lab_pin.sym} 420 930 2 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MIP0
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1200 0 0 {name=l93 lab=t0}
C {lab_pin.sym} 20 1200 2 0 {name=l94 lab=vdd}
C {lab_pin.sym} 20 1170 2 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1230 2 0 {name=l96 lab=tn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MIN0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1200 0 0 {name=l97 lab=t0}
C {lab_pin.sym} 220 1200 2 0 {name=l98 lab=vss}
C {lab_pin.sym} 220 1170 2 0 {name=l99 lab=tn0}
C {lab_pin.sym} 220 1230 2 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPU0
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 1200 0 0 {name=l101 lab=pu}
C {lab_pin.sym} 420 1200 2 0 {name=l102 lab=vdd}
C {lab_pin.sym} 420 1170 2 0 {name=l103 lab=vdd}
C {lab_pin.sym} 420 1230 2 0 {name=l104 lab=sp0}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPA0
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1200 0 0 {name=l105 lab=tn0}
C {lab_pin.sym} 620 1200 2 0 {name=l106 lab=vdd}
C {lab_pin.sym} 620 1170 2 0 {name=l107 lab=sp0}
C {lab_pin.sym} 620 1230 2 0 {name=l108 lab=gt}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPB0
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 1200 0 0 {name=l109 lab=t0}
C {lab_pin.sym} 820 1200 2 0 {name=l110 lab=vdd}
C {lab_pin.sym} 820 1170 2 0 {name=l111 lab=sp0}
C {lab_pin.sym} 820 1230 2 0 {name=l112 lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MIP1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1500 0 0 {name=l113 lab=t1}
C {lab_pin.sym} 20 1500 2 0 {name=l114 lab=vdd}
C {lab_pin.sym} 20 1470 2 0 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1530 2 0 {name=l116 lab=tn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MIN1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1500 0 0 {name=l117 lab=t1}
C {lab_pin.sym} 220 1500 2 0 {name=l118 lab=vss}
C {lab_pin.sym} 220 1470 2 0 {name=l119 lab=tn1}
C {lab_pin.sym} 220 1530 2 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPU1
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 1500 0 0 {name=l121 lab=pu}
C {lab_pin.sym} 420 1500 2 0 {name=l122 lab=vdd}
C {lab_pin.sym} 420 1470 2 0 {name=l123 lab=vdd}
C {lab_pin.sym} 420 1530 2 0 {name=l124 lab=sp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPA1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1500 0 0 {name=l125 lab=tn1}
C {lab_pin.sym} 620 1500 2 0 {name=l126 lab=vdd}
C {lab_pin.sym} 620 1470 2 0 {name=l127 lab=sp1}
C {lab_pin.sym} 620 1530 2 0 {name=l128 lab=gt}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPB1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 1500 0 0 {name=l129 lab=t1}
C {lab_pin.sym} 820 1500 2 0 {name=l130 lab=vdd}
C {lab_pin.sym} 820 1470 2 0 {name=l131 lab=sp1}
C {lab_pin.sym} 820 1530 2 0 {name=l132 lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MIP2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1800 0 0 {name=l133 lab=t2}
C {lab_pin.sym} 20 1800 2 0 {name=l134 lab=vdd}
C {lab_pin.sym} 20 1770 2 0 {name=l135 lab=vdd}
C {lab_pin.sym} 20 1830 2 0 {name=l136 lab=tn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MIN2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1800 0 0 {name=l137 lab=t2}
C {lab_pin.sym} 220 1800 2 0 {name=l138 lab=vss}
C {lab_pin.sym} 220 1770 2 0 {name=l139 lab=tn2}
C {lab_pin.sym} 220 1830 2 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MPU2
l=10u
w=1u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 1800 0 0 {name=l141 lab=pu}
C {lab_pin.sym} 420 1800 2 0 {name=l142 lab=vdd}
C {lab_pin.sym} 420 1770 2 0 {name=l143 lab=vdd}
C {lab_pin.sym} 420 1830 2 0 {name=l144 lab=sp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MPA2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1800 0 0 {name=l145 lab=tn2}
C {lab_pin.sym} 620 1800 2 0 {name=l146 lab=vdd}
C {lab_pin.sym} 620 1770 2 0 {name=l147 lab=sp2}
C {lab_pin.sym} 620 1830 2 0 {name=l148 lab=gt}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MPB2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 1800 0 0 {name=l149 lab=t2}
C {lab_pin.sym} 820 1800 2 0 {name=l150 lab=vdd}
C {lab_pin.sym} 820 1770 2 0 {name=l151 lab=sp2}
C {lab_pin.sym} 820 1830 2 0 {name=l152 lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MIP3
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 2100 0 0 {name=l153 lab=t3}
C {lab_pin.sym} 20 2100 2 0 {name=l154 lab=vdd}
C {lab_pin.sym} 20 2070 2 0 {name=l155 lab=vdd}
C {lab_pin.sym} 20 2130 2 0 {name=l156 lab=tn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=MIN3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 2100 0 0 {name=l157 lab=t3}
C {lab_pin.sym} 220 2100 2 0 {name=l158 lab=vss}
C {lab_pin.sym} 220 2070 2 0 {name=l159 lab=tn3}
C {lab_pin.sym} 220 2130 2 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=MPU3
l=10u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2100 0 0 {name=l161 lab=pu}
C {lab_pin.sym} 420 2100 2 0 {name=l162 lab=vdd}
C {lab_pin.sym} 420 2070 2 0 {name=l163 lab=vdd}
C {lab_pin.sym} 420 2130 2 0 {name=l164 lab=sp3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=MPA3
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 2100 0 0 {name=l165 lab=tn3}
C {lab_pin.sym} 620 2100 2 0 {name=l166 lab=vdd}
C {lab_pin.sym} 620 2070 2 0 {name=l167 lab=sp3}
C {lab_pin.sym} 620 2130 2 0 {name=l168 lab=gt}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=MPB3
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 2100 0 0 {name=l169 lab=t3}
C {lab_pin.sym} 820 2100 2 0 {name=l170 lab=vdd}
C {lab_pin.sym} 820 2070 2 0 {name=l171 lab=sp3}
C {lab_pin.sym} 820 2130 2 0 {name=l172 lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MIP4
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 2400 0 0 {name=l173 lab=t4}
C {lab_pin.sym} 20 2400 2 0 {name=l174 lab=vdd}
C {lab_pin.sym} 20 2370 2 0 {name=l175 lab=vdd}
C {lab_pin.sym} 20 2430 2 0 {name=l176 lab=tn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=MIN4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 2400 0 0 {name=l177 lab=t4}
C {lab_pin.sym} 220 2400 2 0 {name=l178 lab=vss}
C {lab_pin.sym} 220 2370 2 0 {name=l179 lab=tn4}
C {lab_pin.sym} 220 2430 2 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MPU4
l=10u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2400 0 0 {name=l181 lab=pu}
C {lab_pin.sym} 420 2400 2 0 {name=l182 lab=vdd}
C {lab_pin.sym} 420 2370 2 0 {name=l183 lab=vdd}
C {lab_pin.sym} 420 2430 2 0 {name=l184 lab=sp4}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MPA4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 2400 0 0 {name=l185 lab=tn4}
C {lab_pin.sym} 620 2400 2 0 {name=l186 lab=vdd}
C {lab_pin.sym} 620 2370 2 0 {name=l187 lab=sp4}
C {lab_pin.sym} 620 2430 2 0 {name=l188 lab=gt}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MPB4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 2400 0 0 {name=l189 lab=t4}
C {lab_pin.sym} 820 2400 2 0 {name=l190 lab=vdd}
C {lab_pin.sym} 820 2370 2 0 {name=l191 lab=sp4}
C {lab_pin.sym} 820 2430 2 0 {name=l192 lab=g}
C {iopin.sym} -200 -100 2 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -60 2 0 {name=p2 lab=vss}
C {iopin.sym} -200 -20 2 0 {name=p3 lab=g}
C {iopin.sym} -200 20 2 0 {name=p4 lab=in_a}
C {iopin.sym} -200 60 2 0 {name=p5 lab=in_b}
C {iopin.sym} -200 100 2 0 {name=p6 lab=pb}
C {iopin.sym} -200 140 2 0 {name=p7 lab=nd}
C {iopin.sym} -200 180 2 0 {name=p8 lab=out}
C {iopin.sym} -200 220 2 0 {name=p9 lab=t0}
C {iopin.sym} -200 260 2 0 {name=p10 lab=t1}
C {iopin.sym} -200 300 2 0 {name=p11 lab=t2}
C {iopin.sym} -200 340 2 0 {name=p12 lab=t3}
C {iopin.sym} -200 380 2 0 {name=p13 lab=t4}
C {iopin.sym} -200 420 2 0 {name=p14 lab=pu}
C {iopin.sym} -200 460 2 0 {name=p15 lab=nu}
C {iopin.sym} -200 500 2 0 {name=p16 lab=nuc}
