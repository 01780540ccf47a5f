v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-A multiplier, Iout = I4(3) - I4(1) - I4(2) + 2 IB, from three squarer_t cells with gate-offset trims.} -60 -360 0 0 0.3 0.3 {}
T {MIBC over MIB hold ib on two stacked diodes, and every NMOS copy of IB is cascoded the same way. MIC draws IC = 17/6 IB from MCI.} -60 -330 0 0 0.3 0.3 {}
T {The splitters MXC/MX and MYC/MY carry Ix + IC and Iy + IC into squarers 1 to 3. MC3 returns one IC to squarer 3 from MPZ, which} -60 -300 0 0 0.3 0.3 {}
T {is fed at 4/17 scale through the same kind of PMOS feed, stacked diode and NMOS copy (MCZ, MZC/MZ, MZ3C/MZ3) as the splitters,} -60 -270 0 0 0.3 0.3 {}
T {so that the returned IC carries the splitters' own copy errors.} -60 -240 0 0 0.3 0.3 {}
T {MG drives 3/17 IC into RG, which with the steady 15 trim units of each squarer sets G near 0.22 V at tt.} -60 -210 0 0 0.3 0.3 {}
T {MDU, MDP and MDN make the trim unit, IB/96, and MDDC over MDD the reference of the fixed trim sink.} -60 -180 0 0 0.3 0.3 {}
T {Squarers 1 and 2 drain into the stacked diode MSC/MS, whose copy MOBC/MOB takes them off iout. The pedestal 2 IB comes from mirror12.} -60 -150 0 0 0.3 0.3 {}
T {Written by xschem/generator/multiplier.py, which holds the sizes; edit it, not this schematic.} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIBC
l=20u
w=0.5u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 0 2 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 30 2 0 {name=l4 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MIB
l=20u
w=4u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 220 0 2 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 -30 2 0 {name=l7 lab=nb}
C {lab_pin.sym} 220 30 2 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MICC
l=20u
w=0.5u
ng=1
m=17
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 420 0 2 0 {name=l10 lab=vss}
C {lab_pin.sym} 420 -30 2 0 {name=l11 lab=pic}
C {lab_pin.sym} 420 30 2 0 {name=l12 lab=xmic}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MIC
l=20u
w=4u
ng=1
m=17
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 620 0 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 620 -30 2 0 {name=l15 lab=xmic}
C {lab_pin.sym} 620 30 2 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MQ1C
l=20u
w=0.5u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 820 0 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 820 -30 2 0 {name=l19 lab=ref4_1}
C {lab_pin.sym} 820 30 2 0 {name=l20 lab=xmq1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MQ1
l=20u
w=4u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 1020 0 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 1020 -30 2 0 {name=l23 lab=xmq1}
C {lab_pin.sym} 1020 30 2 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MQ2C
l=20u
w=0.5u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 1220 0 2 0 {name=l26 lab=vss}
C {lab_pin.sym} 1220 -30 2 0 {name=l27 lab=ref4_2}
C {lab_pin.sym} 1220 30 2 0 {name=l28 lab=xmq2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MQ2
l=20u
w=4u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 1420 0 2 0 {name=l30 lab=vss}
C {lab_pin.sym} 1420 -30 2 0 {name=l31 lab=xmq2}
C {lab_pin.sym} 1420 30 2 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MQ3C
l=20u
w=0.5u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 0 0 0 {name=l33 lab=ib}
C {lab_pin.sym} 1620 0 2 0 {name=l34 lab=vss}
C {lab_pin.sym} 1620 -30 2 0 {name=l35 lab=ref4_3}
C {lab_pin.sym} 1620 30 2 0 {name=l36 lab=xmq3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MQ3
l=20u
w=4u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 0 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 1820 0 2 0 {name=l38 lab=vss}
C {lab_pin.sym} 1820 -30 2 0 {name=l39 lab=xmq3}
C {lab_pin.sym} 1820 30 2 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MPEC
l=20u
w=0.5u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 0 0 0 {name=l41 lab=ib}
C {lab_pin.sym} 2020 0 2 0 {name=l42 lab=vss}
C {lab_pin.sym} 2020 -30 2 0 {name=l43 lab=ped}
C {lab_pin.sym} 2020 30 2 0 {name=l44 lab=xmpe}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MPE
l=20u
w=4u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 0 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 2220 0 2 0 {name=l46 lab=vss}
C {lab_pin.sym} 2220 -30 2 0 {name=l47 lab=xmpe}
C {lab_pin.sym} 2220 30 2 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MDUC
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2380 0 0 0 {name=l49 lab=ib}
C {lab_pin.sym} 2420 0 2 0 {name=l50 lab=vss}
C {lab_pin.sym} 2420 -30 2 0 {name=l51 lab=pu}
C {lab_pin.sym} 2420 30 2 0 {name=l52 lab=xmdu}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MDU
l=20u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 0 0 0 {name=l53 lab=nb}
C {lab_pin.sym} 2620 0 2 0 {name=l54 lab=vss}
C {lab_pin.sym} 2620 -30 2 0 {name=l55 lab=xmdu}
C {lab_pin.sym} 2620 30 2 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MCI
l=10u
w=10u
ng=1
m=17
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l57 lab=pic}
C {lab_pin.sym} 20 300 2 0 {name=l58 lab=vdd}
C {lab_pin.sym} 20 270 2 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 330 2 0 {name=l60 lab=pic}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MCX
l=10u
w=10u
ng=1
m=17
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 300 0 0 {name=l61 lab=pic}
C {lab_pin.sym} 220 300 2 0 {name=l62 lab=vdd}
C {lab_pin.sym} 220 270 2 0 {name=l63 lab=vdd}
C {lab_pin.sym} 220 330 2 0 {name=l64 lab=ix}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MCY
l=10u
w=10u
ng=1
m=17
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 300 0 0 {name=l65 lab=pic}
C {lab_pin.sym} 420 300 2 0 {name=l66 lab=vdd}
C {lab_pin.sym} 420 270 2 0 {name=l67 lab=vdd}
C {lab_pin.sym} 420 330 2 0 {name=l68 lab=iy}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MCZ
l=10u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 300 0 0 {name=l69 lab=pic}
C {lab_pin.sym} 620 300 2 0 {name=l70 lab=vdd}
C {lab_pin.sym} 620 270 2 0 {name=l71 lab=vdd}
C {lab_pin.sym} 620 330 2 0 {name=l72 lab=z}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MG
l=10u
w=10u
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 300 0 0 {name=l73 lab=pic}
C {lab_pin.sym} 820 300 2 0 {name=l74 lab=vdd}
C {lab_pin.sym} 820 270 2 0 {name=l75 lab=vdd}
C {lab_pin.sym} 820 330 2 0 {name=l76 lab=g}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MZC
l=20u
w=0.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 450 0 0 {name=l77 lab=z}
C {lab_pin.sym} 20 450 2 0 {name=l78 lab=vss}
C {lab_pin.sym} 20 420 2 0 {name=l79 lab=z}
C {lab_pin.sym} 20 480 2 0 {name=l80 lab=xz}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MZ
l=20u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 450 0 0 {name=l81 lab=xz}
C {lab_pin.sym} 220 450 2 0 {name=l82 lab=vss}
C {lab_pin.sym} 220 420 2 0 {name=l83 lab=xz}
C {lab_pin.sym} 220 480 2 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MZ3C
l=20u
w=0.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 450 0 0 {name=l85 lab=z}
C {lab_pin.sym} 420 450 2 0 {name=l86 lab=vss}
C {lab_pin.sym} 420 420 2 0 {name=l87 lab=pz}
C {lab_pin.sym} 420 480 2 0 {name=l88 lab=xmz3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MZ3
l=20u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 450 0 0 {name=l89 lab=xz}
C {lab_pin.sym} 620 450 2 0 {name=l90 lab=vss}
C {lab_pin.sym} 620 420 2 0 {name=l91 lab=xmz3}
C {lab_pin.sym} 620 480 2 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=MPZ
l=10u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 450 0 0 {name=l93 lab=pz}
C {lab_pin.sym} 820 450 2 0 {name=l94 lab=vdd}
C {lab_pin.sym} 820 420 2 0 {name=l95 lab=vdd}
C {lab_pin.sym} 820 480 2 0 {name=l96 lab=pz}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=MC3
l=10u
w=10u
ng=1
m=17
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 450 0 0 {name=l97 lab=pz}
C {lab_pin.sym} 1020 450 2 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1020 420 2 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1020 480 2 0 {name=l100 lab=refc3}
C {sg13g2_pr/rppd.sym} 1200 450 0 0 {name=RG
w=0.5e-6
l=109e-6
model=rppd
body=vss
spiceprefix=X
b=19
m=1
}
C {lab_pin.sym} 1200 420 2 0 {name=l101 lab=g}
C {lab_pin.sym} 1200 480 2 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 450 0 0 {name=MDP
l=10u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 450 0 0 {name=l103 lab=pu}
C {lab_pin.sym} 1420 450 2 0 {name=l104 lab=vdd}
C {lab_pin.sym} 1420 420 2 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1420 480 2 0 {name=l106 lab=pu}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 450 0 0 {name=MDN
l=10u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 450 0 0 {name=l107 lab=pu}
C {lab_pin.sym} 1620 450 2 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1620 420 2 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1620 480 2 0 {name=l110 lab=nuc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 450 0 0 {name=MDDC
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 450 0 0 {name=l111 lab=nuc}
C {lab_pin.sym} 1820 450 2 0 {name=l112 lab=vss}
C {lab_pin.sym} 1820 420 2 0 {name=l113 lab=nuc}
C {lab_pin.sym} 1820 480 2 0 {name=l114 lab=nu}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=MDD
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 450 0 0 {name=l115 lab=nu}
C {lab_pin.sym} 2020 450 2 0 {name=l116 lab=vss}
C {lab_pin.sym} 2020 420 2 0 {name=l117 lab=nu}
C {lab_pin.sym} 2020 480 2 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MXC
l=20u
w=0.5u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l119 lab=ix}
C {lab_pin.sym} 20 600 2 0 {name=l120 lab=vss}
C {lab_pin.sym} 20 570 2 0 {name=l121 lab=ix}
C {lab_pin.sym} 20 630 2 0 {name=l122 lab=xx}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MX
l=20u
w=4u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 600 0 0 {name=l123 lab=xx}
C {lab_pin.sym} 220 600 2 0 {name=l124 lab=vss}
C {lab_pin.sym} 220 570 2 0 {name=l125 lab=xx}
C {lab_pin.sym} 220 630 2 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MX1C
l=20u
w=0.5u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 600 0 0 {name=l127 lab=ix}
C {lab_pin.sym} 420 600 2 0 {name=l128 lab=vss}
C {lab_pin.sym} 420 570 2 0 {name=l129 lab=refc1}
C {lab_pin.sym} 420 630 2 0 {name=l130 lab=xmx1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MX1
l=20u
w=4u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 600 0 0 {name=l131 lab=xx}
C {lab_pin.sym} 620 600 2 0 {name=l132 lab=vss}
C {lab_pin.sym} 620 570 2 0 {name=l133 lab=xmx1}
C {lab_pin.sym} 620 630 2 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MX3C
l=20u
w=0.5u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 600 0 0 {name=l135 lab=ix}
C {lab_pin.sym} 820 600 2 0 {name=l136 lab=vss}
C {lab_pin.sym} 820 570 2 0 {name=l137 lab=refc3}
C {lab_pin.sym} 820 630 2 0 {name=l138 lab=xmx3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MX3
l=20u
w=4u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 600 0 0 {name=l139 lab=xx}
C {lab_pin.sym} 1020 600 2 0 {name=l140 lab=vss}
C {lab_pin.sym} 1020 570 2 0 {name=l141 lab=xmx3}
C {lab_pin.sym} 1020 630 2 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MYC
l=20u
w=0.5u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 900 0 0 {name=l143 lab=iy}
C {lab_pin.sym} 20 900 2 0 {name=l144 lab=vss}
C {lab_pin.sym} 20 870 2 0 {name=l145 lab=iy}
C {lab_pin.sym} 20 930 2 0 {name=l146 lab=xy}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MY
l=20u
w=4u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 900 0 0 {name=l147 lab=xy}
C {lab_pin.sym} 220 900 2 0 {name=l148 lab=vss}
C {lab_pin.sym} 220 870 2 0 {name=l149 lab=xy}
C {lab_pin.sym} 220 930 2 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MY2C
l=20u
w=0.5u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 900 0 0 {name=l151 lab=iy}
C {lab_pin.sym} 420 900 2 0 {name=l152 lab=vss}
C {lab_pin.sym} 420 870 2 0 {name=l153 lab=refc2}
C {lab_pin.sym} 420 930 2 0 {name=l154 lab=xmy2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MY2
l=20u
w=4u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 900 0 0 {name=l155 lab=xy}
C {lab_pin.sym} 620 900 2 0 {name=l156 lab=vss}
C {lab_pin.sym} 620 870 2 0 {name=l157 lab=xmy2}
C {lab_pin.sym} 620 930 2 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MY3C
l=20u
w=0.5u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 900 0 0 {name=l159 lab=iy}
C {lab_pin.sym} 820 900 2 0 {name=l160 lab=vss}
C {lab_pin.sym} 820 870 2 0 {name=l161 lab=refc3}
C {lab_pin.sym} 820 930 2 0 {name=l162 lab=xmy3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MY3
l=20u
w=4u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 900 0 0 {name=l163 lab=xy}
C {lab_pin.sym} 1020 900 2 0 {name=l164 lab=vss}
C {lab_pin.sym} 1020 870 2 0 {name=l165 lab=xmy3}
C {lab_pin.sym} 1020 930 2 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSC
l=20u
w=2u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1200 0 0 {name=l167 lab=sum}
C {lab_pin.sym} 20 1200 2 0 {name=l168 lab=vss}
C {lab_pin.sym} 20 1170 2 0 {name=l169 lab=sum}
C {lab_pin.sym} 20 1230 2 0 {name=l170 lab=xs}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MS
l=20u
w=2u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1200 0 0 {name=l171 lab=xs}
C {lab_pin.sym} 220 1200 2 0 {name=l172 lab=vss}
C {lab_pin.sym} 220 1170 2 0 {name=l173 lab=xs}
C {lab_pin.sym} 220 1230 2 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MOBC
l=20u
w=2u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1200 0 0 {name=l175 lab=sum}
C {lab_pin.sym} 420 1200 2 0 {name=l176 lab=vss}
C {lab_pin.sym} 420 1170 2 0 {name=l177 lab=iout}
C {lab_pin.sym} 420 1230 2 0 {name=l178 lab=xmob}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MOB
l=20u
w=2u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1200 0 0 {name=l179 lab=xs}
C {lab_pin.sym} 620 1200 2 0 {name=l180 lab=vss}
C {lab_pin.sym} 620 1170 2 0 {name=l181 lab=xmob}
C {lab_pin.sym} 620 1230 2 0 {name=l182 lab=vss}
C {mirror12.sym} 800 1200 0 0 {name=XPED}
C {lab_pin.sym} 800 1140 2 0 {name=l183 lab=vdd}
C {lab_pin.sym} 720 1200 0 0 {name=l184 lab=ped}
C {lab_pin.sym} 880 1200 2 0 {name=l185 lab=iout}
C {lab_pin.sym} 800 1260 2 0 {name=l186 lab=vss}
C {squarer_t.sym} 0 1600 0 0 {name=XS1}
C {lab_pin.sym} 0 1400 2 0 {name=l187 lab=vdd}
C {lab_pin.sym} 0 1800 2 0 {name=l188 lab=vss}
C {lab_pin.sym} -140 1480 0 0 {name=l189 lab=g}
C {lab_pin.sym} -140 1520 0 0 {name=l190 lab=refc1}
C {lab_pin.sym} -140 1560 0 0 {name=l191 lab=ref4_1}
C {lab_pin.sym} 140 1480 2 0 {name=l192 lab=sum}
C {lab_pin.sym} 140 1540 2 0 {name=l193 lab=t1_0}
C {lab_pin.sym} 140 1570 2 0 {name=l194 lab=t1_1}
C {lab_pin.sym} 140 1600 2 0 {name=l195 lab=t1_2}
C {lab_pin.sym} 140 1630 2 0 {name=l196 lab=t1_3}
C {lab_pin.sym} 140 1660 2 0 {name=l197 lab=t1_4}
C {lab_pin.sym} -140 1640 0 0 {name=l198 lab=pu}
C {lab_pin.sym} -140 1680 0 0 {name=l199 lab=nu}
C {lab_pin.sym} -140 1720 0 0 {name=l200 lab=nuc}
C {squarer_t.sym} 400 1600 0 0 {name=XS2}
C {lab_pin.sym} 400 1400 2 0 {name=l201 lab=vdd}
C {lab_pin.sym} 400 1800 2 0 {name=l202 lab=vss}
C {lab_pin.sym} 260 1480 0 0 {name=l203 lab=g}
C {lab_pin.sym} 260 1520 0 0 {name=l204 lab=refc2}
C {lab_pin.sym} 260 1560 0 0 {name=l205 lab=ref4_2}
C {lab_pin.sym} 540 1480 2 0 {name=l206 lab=sum}
C {lab_pin.sym} 540 1540 2 0 {name=l207 lab=t2_0}
C {lab_pin.sym} 540 1570 2 0 {name=l208 lab=t2_1}
C {lab_pin.sym} 540 1600 2 0 {name=l209 lab=t2_2}
C {lab_pin.sym} 540 1630 2 0 {name=l210 lab=t2_3}
C {lab_pin.sym} 540 1660 2 0 {name=l211 lab=t2_4}
C {lab_pin.sym} 260 1640 0 0 {name=l212 lab=pu}
C {lab_pin.sym} 260 1680 0 0 {name=l213 lab=nu}
C {lab_pin.sym} 260 1720 0 0 {name=l214 lab=nuc}
C {squarer_t.sym} 800 1600 0 0 {name=XS3}
C {lab_pin.sym} 800 1400 2 0 {name=l215 lab=vdd}
C {lab_pin.sym} 800 1800 2 0 {name=l216 lab=vss}
C {lab_pin.sym} 660 1480 0 0 {name=l217 lab=g}
C {lab_pin.sym} 660 1520 0 0 {name=l218 lab=refc3}
C {lab_pin.sym} 660 1560 0 0 {name=l219 lab=ref4_3}
C {lab_pin.sym} 940 1480 2 0 {name=l220 lab=iout}
C {lab_pin.sym} 940 1540 2 0 {name=l221 lab=t3_0}
C {lab_pin.sym} 940 1570 2 0 {name=l222 lab=t3_1}
C {lab_pin.sym} 940 1600 2 0 {name=l223 lab=t3_2}
C {lab_pin.sym} 940 1630 2 0 {name=l224 lab=t3_3}
C {lab_pin.sym} 940 1660 2 0 {name=l225 lab=t3_4}
C {lab_pin.sym} 660 1640 0 0 {name=l226 lab=pu}
C {lab_pin.sym} 660 1680 0 0 {name=l227 lab=nu}
C {lab_pin.sym} 660 1720 0 0 {name=l228 lab=nuc}
C {iopin.sym} -200 -100 2 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -60 2 0 {name=p2 lab=vss}
C {iopin.sym} -200 -20 2 0 {name=p3 lab=ib}
C {iopin.sym} -200 20 2 0 {name=p4 lab=ix}
C {iopin.sym} -200 60 2 0 {name=p5 lab=iy}
C {iopin.sym} -200 100 2 0 {name=p6 lab=t1_0}
C {iopin.sym} -200 140 2 0 {name=p7 lab=t1_1}
C {iopin.sym} -200 180 2 0 {name=p8 lab=t1_2}
C {iopin.sym} -200 220 2 0 {name=p9 lab=t1_3}
C {iopin.sym} -200 260 2 0 {name=p10 lab=t1_4}
C {iopin.sym} -200 300 2 0 {name=p11 lab=t2_0}
C {iopin.sym} -200 340 2 0 {name=p12 lab=t2_1}
C {iopin.sym} -200 380 2 0 {name=p13 lab=t2_2}
C {iopin.sym} -200 420 2 0 {name=p14 lab=t2_3}
C {iopin.sym} -200 460 2 0 {name=p15 lab=t2_4}
C {iopin.sym} -200 500 2 0 {name=p16 lab=t3_0}
C {iopin.sym} -200 540 2 0 {name=p17 lab=t3_1}
C {iopin.sym} -200 580 2 0 {name=p18 lab=t3_2}
C {iopin.sym} -200 620 2 0 {name=p19 lab=t3_3}
C {iopin.sym} -200 660 2 0 {name=p20 lab=t3_4}
C {iopin.sym} -200 700 2 0 {name=p21 lab=iout}
