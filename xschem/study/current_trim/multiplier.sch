v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-A multiplier with three current trims, Iout = I4(3) - I4(1) - I4(2) + 2 IB, from three ct_squarer cells whose loops run at k = 1/2.} -60 -360 0 0 0.3 0.3 {}
T {MIBC over MIB hold ib on two stacked diodes, and every NMOS copy of IB is cascoded the same way. MIC draws IC = 17/6 IB from MCI.} -60 -330 0 0 0.3 0.3 {}
T {The splitters MXC/MX and MYC/MY carry Ix + IC and Iy + IC, and their copies at half width feed k (Ix + IC) and k (Iy + IC)} -60 -300 0 0 0.3 0.3 {}
T {into squarers 1 to 3. MC3 returns k IC to squarer 3 from MPZ, fed at 4/17 scale through MCZ, MZC/MZ and MZ3.} -60 -270 0 0 0.3 0.3 {}
T {MG drives 6/17 IC into RG, which sets G near 0.23 V at tt.} -60 -240 0 0 0.3 0.3 {}
T {Squarer 3 gives k I4 through its own MO and again through MO3B, so I4 reaches iout. Squarers 1 and 2 drain k I4 each into} -60 -210 0 0 0.3 0.3 {}
T {the stacked diode MSC/MS, whose copy MOBC/MOB, twice as wide, takes I4(1) + I4(2) off iout. The pedestal 2 IB comes from mirror12.} -60 -180 0 0 0.3 0.3 {}
T {Trims: code 1 adds (code - 16) IB/60 to ix, code 2 the same to iy, and code 3 adds (code - 16) IB/40 to iout.} -60 -150 0 0 0.3 0.3 {}
T {Each is five binary PMOS units steered into its node or to vss by PMOS switches, against a fixed cascoded NMOS sink of 16 units.} -60 -120 0 0 0.3 0.3 {}
T {An input offset current nulls the feedthrough of the other input, and the output current nulls the offset.} -60 -90 0 0 0.3 0.3 {}
T {Written by xschem/generator/study_current_trim.py, which holds the sizes; edit it, not this schematic.} -60 -60 0 0 0.3 0.3 {}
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
m=12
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
m=12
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
m=12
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
m=12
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
m=12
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
m=12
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MDVC
l=20u
w=0.5u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2780 0 0 0 {name=l57 lab=ib}
C {lab_pin.sym} 2820 0 2 0 {name=l58 lab=vss}
C {lab_pin.sym} 2820 -30 2 0 {name=l59 lab=pv}
C {lab_pin.sym} 2820 30 2 0 {name=l60 lab=xmdv}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MDV
l=20u
w=4u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2980 0 0 0 {name=l61 lab=nb}
C {lab_pin.sym} 3020 0 2 0 {name=l62 lab=vss}
C {lab_pin.sym} 3020 -30 2 0 {name=l63 lab=xmdv}
C {lab_pin.sym} 3020 30 2 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MCI
l=10u
w=10u
ng=1
m=17
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l65 lab=pic}
C {lab_pin.sym} 20 300 2 0 {name=l66 lab=vdd}
C {lab_pin.sym} 20 270 2 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 330 2 0 {name=l68 lab=pic}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MCX
l=10u
w=10u
ng=1
m=17
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 300 0 0 {name=l69 lab=pic}
C {lab_pin.sym} 220 300 2 0 {name=l70 lab=vdd}
C {lab_pin.sym} 220 270 2 0 {name=l71 lab=vdd}
C {lab_pin.sym} 220 330 2 0 {name=l72 lab=ix}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MCY
l=10u
w=10u
ng=1
m=17
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 300 0 0 {name=l73 lab=pic}
C {lab_pin.sym} 420 300 2 0 {name=l74 lab=vdd}
C {lab_pin.sym} 420 270 2 0 {name=l75 lab=vdd}
C {lab_pin.sym} 420 330 2 0 {name=l76 lab=iy}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MCZ
l=10u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 300 0 0 {name=l77 lab=pic}
C {lab_pin.sym} 620 300 2 0 {name=l78 lab=vdd}
C {lab_pin.sym} 620 270 2 0 {name=l79 lab=vdd}
C {lab_pin.sym} 620 330 2 0 {name=l80 lab=z}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MG
l=10u
w=10u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 300 0 0 {name=l81 lab=pic}
C {lab_pin.sym} 820 300 2 0 {name=l82 lab=vdd}
C {lab_pin.sym} 820 270 2 0 {name=l83 lab=vdd}
C {lab_pin.sym} 820 330 2 0 {name=l84 lab=g}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RG
w=0.5e-6
l=109e-6
model=rppd
body=vss
spiceprefix=X
b=19
m=1
}
C {lab_pin.sym} 1000 270 2 0 {name=l85 lab=g}
C {lab_pin.sym} 1000 330 2 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MZC
l=20u
w=0.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 450 0 0 {name=l87 lab=z}
C {lab_pin.sym} 20 450 2 0 {name=l88 lab=vss}
C {lab_pin.sym} 20 420 2 0 {name=l89 lab=z}
C {lab_pin.sym} 20 480 2 0 {name=l90 lab=xz}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MZ
l=20u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 450 0 0 {name=l91 lab=xz}
C {lab_pin.sym} 220 450 2 0 {name=l92 lab=vss}
C {lab_pin.sym} 220 420 2 0 {name=l93 lab=xz}
C {lab_pin.sym} 220 480 2 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MZ3C
l=20u
w=0.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 450 0 0 {name=l95 lab=z}
C {lab_pin.sym} 420 450 2 0 {name=l96 lab=vss}
C {lab_pin.sym} 420 420 2 0 {name=l97 lab=pz}
C {lab_pin.sym} 420 480 2 0 {name=l98 lab=xmz3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MZ3
l=20u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 450 0 0 {name=l99 lab=xz}
C {lab_pin.sym} 620 450 2 0 {name=l100 lab=vss}
C {lab_pin.sym} 620 420 2 0 {name=l101 lab=xmz3}
C {lab_pin.sym} 620 480 2 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=MPZ
l=10u
w=10u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 450 0 0 {name=l103 lab=pz}
C {lab_pin.sym} 820 450 2 0 {name=l104 lab=vdd}
C {lab_pin.sym} 820 420 2 0 {name=l105 lab=vdd}
C {lab_pin.sym} 820 480 2 0 {name=l106 lab=pz}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=MC3
l=10u
w=10u
ng=1
m=17
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 450 0 0 {name=l107 lab=pz}
C {lab_pin.sym} 1020 450 2 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1020 420 2 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1020 480 2 0 {name=l110 lab=refc3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MXC
l=20u
w=0.5u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l111 lab=ix}
C {lab_pin.sym} 20 600 2 0 {name=l112 lab=vss}
C {lab_pin.sym} 20 570 2 0 {name=l113 lab=ix}
C {lab_pin.sym} 20 630 2 0 {name=l114 lab=xx}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MX
l=20u
w=4u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 600 0 0 {name=l115 lab=xx}
C {lab_pin.sym} 220 600 2 0 {name=l116 lab=vss}
C {lab_pin.sym} 220 570 2 0 {name=l117 lab=xx}
C {lab_pin.sym} 220 630 2 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MX1C
l=20u
w=0.5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 600 0 0 {name=l119 lab=ix}
C {lab_pin.sym} 420 600 2 0 {name=l120 lab=vss}
C {lab_pin.sym} 420 570 2 0 {name=l121 lab=refc1}
C {lab_pin.sym} 420 630 2 0 {name=l122 lab=xmx1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MX1
l=20u
w=4u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 600 0 0 {name=l123 lab=xx}
C {lab_pin.sym} 620 600 2 0 {name=l124 lab=vss}
C {lab_pin.sym} 620 570 2 0 {name=l125 lab=xmx1}
C {lab_pin.sym} 620 630 2 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MX3C
l=20u
w=0.5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 600 0 0 {name=l127 lab=ix}
C {lab_pin.sym} 820 600 2 0 {name=l128 lab=vss}
C {lab_pin.sym} 820 570 2 0 {name=l129 lab=refc3}
C {lab_pin.sym} 820 630 2 0 {name=l130 lab=xmx3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MX3
l=20u
w=4u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 600 0 0 {name=l131 lab=xx}
C {lab_pin.sym} 1020 600 2 0 {name=l132 lab=vss}
C {lab_pin.sym} 1020 570 2 0 {name=l133 lab=xmx3}
C {lab_pin.sym} 1020 630 2 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MYC
l=20u
w=0.5u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 900 0 0 {name=l135 lab=iy}
C {lab_pin.sym} 20 900 2 0 {name=l136 lab=vss}
C {lab_pin.sym} 20 870 2 0 {name=l137 lab=iy}
C {lab_pin.sym} 20 930 2 0 {name=l138 lab=xy}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MY
l=20u
w=4u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 900 0 0 {name=l139 lab=xy}
C {lab_pin.sym} 220 900 2 0 {name=l140 lab=vss}
C {lab_pin.sym} 220 870 2 0 {name=l141 lab=xy}
C {lab_pin.sym} 220 930 2 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MY2C
l=20u
w=0.5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 900 0 0 {name=l143 lab=iy}
C {lab_pin.sym} 420 900 2 0 {name=l144 lab=vss}
C {lab_pin.sym} 420 870 2 0 {name=l145 lab=refc2}
C {lab_pin.sym} 420 930 2 0 {name=l146 lab=xmy2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MY2
l=20u
w=4u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 900 0 0 {name=l147 lab=xy}
C {lab_pin.sym} 620 900 2 0 {name=l148 lab=vss}
C {lab_pin.sym} 620 870 2 0 {name=l149 lab=xmy2}
C {lab_pin.sym} 620 930 2 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MY3C
l=20u
w=0.5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 900 0 0 {name=l151 lab=iy}
C {lab_pin.sym} 820 900 2 0 {name=l152 lab=vss}
C {lab_pin.sym} 820 870 2 0 {name=l153 lab=refc3}
C {lab_pin.sym} 820 930 2 0 {name=l154 lab=xmy3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MY3
l=20u
w=4u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 900 0 0 {name=l155 lab=xy}
C {lab_pin.sym} 1020 900 2 0 {name=l156 lab=vss}
C {lab_pin.sym} 1020 870 2 0 {name=l157 lab=xmy3}
C {lab_pin.sym} 1020 930 2 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSC
l=20u
w=2u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1200 0 0 {name=l159 lab=sum}
C {lab_pin.sym} 20 1200 2 0 {name=l160 lab=vss}
C {lab_pin.sym} 20 1170 2 0 {name=l161 lab=sum}
C {lab_pin.sym} 20 1230 2 0 {name=l162 lab=xs}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MS
l=20u
w=2u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1200 0 0 {name=l163 lab=xs}
C {lab_pin.sym} 220 1200 2 0 {name=l164 lab=vss}
C {lab_pin.sym} 220 1170 2 0 {name=l165 lab=xs}
C {lab_pin.sym} 220 1230 2 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MOBC
l=20u
w=2u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1200 0 0 {name=l167 lab=sum}
C {lab_pin.sym} 420 1200 2 0 {name=l168 lab=vss}
C {lab_pin.sym} 420 1170 2 0 {name=l169 lab=iout}
C {lab_pin.sym} 420 1230 2 0 {name=l170 lab=xmob}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MOB
l=20u
w=2u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1200 0 0 {name=l171 lab=xs}
C {lab_pin.sym} 620 1200 2 0 {name=l172 lab=vss}
C {lab_pin.sym} 620 1170 2 0 {name=l173 lab=xmob}
C {lab_pin.sym} 620 1230 2 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MO3B
l=10u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 1200 0 0 {name=l175 lab=p3}
C {lab_pin.sym} 820 1200 2 0 {name=l176 lab=vdd}
C {lab_pin.sym} 820 1170 2 0 {name=l177 lab=vdd}
C {lab_pin.sym} 820 1230 2 0 {name=l178 lab=iout}
C {mirror12.sym} 1000 1200 0 0 {name=XPED}
C {lab_pin.sym} 1000 1140 2 0 {name=l179 lab=vdd}
C {lab_pin.sym} 920 1200 0 0 {name=l180 lab=ped}
C {lab_pin.sym} 1080 1200 2 0 {name=l181 lab=iout}
C {lab_pin.sym} 1000 1260 2 0 {name=l182 lab=vss}
C {study/current_trim/ct_squarer.sym} 0 1600 0 0 {name=XS1}
C {lab_pin.sym} 0 1400 2 0 {name=l183 lab=vdd}
C {lab_pin.sym} 0 1800 2 0 {name=l184 lab=vss}
C {lab_pin.sym} -140 1480 0 0 {name=l185 lab=g}
C {lab_pin.sym} -140 1520 0 0 {name=l186 lab=refc1}
C {lab_pin.sym} -140 1560 0 0 {name=l187 lab=ref4_1}
C {lab_pin.sym} 140 1480 2 0 {name=l188 lab=sum}
C {lab_pin.sym} 140 1540 2 0 {name=l189 lab=p1}
C {study/current_trim/ct_squarer.sym} 400 1600 0 0 {name=XS2}
C {lab_pin.sym} 400 1400 2 0 {name=l190 lab=vdd}
C {lab_pin.sym} 400 1800 2 0 {name=l191 lab=vss}
C {lab_pin.sym} 260 1480 0 0 {name=l192 lab=g}
C {lab_pin.sym} 260 1520 0 0 {name=l193 lab=refc2}
C {lab_pin.sym} 260 1560 0 0 {name=l194 lab=ref4_2}
C {lab_pin.sym} 540 1480 2 0 {name=l195 lab=sum}
C {lab_pin.sym} 540 1540 2 0 {name=l196 lab=p2}
C {study/current_trim/ct_squarer.sym} 800 1600 0 0 {name=XS3}
C {lab_pin.sym} 800 1400 2 0 {name=l197 lab=vdd}
C {lab_pin.sym} 800 1800 2 0 {name=l198 lab=vss}
C {lab_pin.sym} 660 1480 0 0 {name=l199 lab=g}
C {lab_pin.sym} 660 1520 0 0 {name=l200 lab=refc3}
C {lab_pin.sym} 660 1560 0 0 {name=l201 lab=ref4_3}
C {lab_pin.sym} 940 1480 2 0 {name=l202 lab=iout}
C {lab_pin.sym} 940 1540 2 0 {name=l203 lab=p3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MDP
l=10u
w=1u
ng=1
m=10
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1900 0 0 {name=l204 lab=pu}
C {lab_pin.sym} 20 1900 2 0 {name=l205 lab=vdd}
C {lab_pin.sym} 20 1870 2 0 {name=l206 lab=vdd}
C {lab_pin.sym} 20 1930 2 0 {name=l207 lab=pu}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1900 0 0 {name=MDN
l=10u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 1900 0 0 {name=l208 lab=pu}
C {lab_pin.sym} 220 1900 2 0 {name=l209 lab=vdd}
C {lab_pin.sym} 220 1870 2 0 {name=l210 lab=vdd}
C {lab_pin.sym} 220 1930 2 0 {name=l211 lab=nuc}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=MDDC
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1900 0 0 {name=l212 lab=nuc}
C {lab_pin.sym} 420 1900 2 0 {name=l213 lab=vss}
C {lab_pin.sym} 420 1870 2 0 {name=l214 lab=nuc}
C {lab_pin.sym} 420 1930 2 0 {name=l215 lab=nu}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=MDD
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1900 0 0 {name=l216 lab=nu}
C {lab_pin.sym} 620 1900 2 0 {name=l217 lab=vss}
C {lab_pin.sym} 620 1870 2 0 {name=l218 lab=nu}
C {lab_pin.sym} 620 1930 2 0 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=MNXC
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 1900 0 0 {name=l220 lab=nuc}
C {lab_pin.sym} 820 1900 2 0 {name=l221 lab=vss}
C {lab_pin.sym} 820 1870 2 0 {name=l222 lab=ix}
C {lab_pin.sym} 820 1930 2 0 {name=l223 lab=xnx}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1900 0 0 {name=MNX
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1900 0 0 {name=l224 lab=nu}
C {lab_pin.sym} 1020 1900 2 0 {name=l225 lab=vss}
C {lab_pin.sym} 1020 1870 2 0 {name=l226 lab=xnx}
C {lab_pin.sym} 1020 1930 2 0 {name=l227 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=MNYC
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1900 0 0 {name=l228 lab=nuc}
C {lab_pin.sym} 1220 1900 2 0 {name=l229 lab=vss}
C {lab_pin.sym} 1220 1870 2 0 {name=l230 lab=iy}
C {lab_pin.sym} 1220 1930 2 0 {name=l231 lab=xny}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1900 0 0 {name=MNY
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1900 0 0 {name=l232 lab=nu}
C {lab_pin.sym} 1420 1900 2 0 {name=l233 lab=vss}
C {lab_pin.sym} 1420 1870 2 0 {name=l234 lab=xny}
C {lab_pin.sym} 1420 1930 2 0 {name=l235 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MDQ
l=10u
w=1u
ng=1
m=20
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 2000 0 0 {name=l236 lab=pv}
C {lab_pin.sym} 20 2000 2 0 {name=l237 lab=vdd}
C {lab_pin.sym} 20 1970 2 0 {name=l238 lab=vdd}
C {lab_pin.sym} 20 2030 2 0 {name=l239 lab=pv}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=MDO
l=10u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 2000 0 0 {name=l240 lab=pv}
C {lab_pin.sym} 220 2000 2 0 {name=l241 lab=vdd}
C {lab_pin.sym} 220 1970 2 0 {name=l242 lab=vdd}
C {lab_pin.sym} 220 2030 2 0 {name=l243 lab=nvc}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MDEC
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 2000 0 0 {name=l244 lab=nvc}
C {lab_pin.sym} 420 2000 2 0 {name=l245 lab=vss}
C {lab_pin.sym} 420 1970 2 0 {name=l246 lab=nvc}
C {lab_pin.sym} 420 2030 2 0 {name=l247 lab=nv}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MDE
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 2000 0 0 {name=l248 lab=nv}
C {lab_pin.sym} 620 2000 2 0 {name=l249 lab=vss}
C {lab_pin.sym} 620 1970 2 0 {name=l250 lab=nv}
C {lab_pin.sym} 620 2030 2 0 {name=l251 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MNOC
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 2000 0 0 {name=l252 lab=nvc}
C {lab_pin.sym} 820 2000 2 0 {name=l253 lab=vss}
C {lab_pin.sym} 820 1970 2 0 {name=l254 lab=iout}
C {lab_pin.sym} 820 2030 2 0 {name=l255 lab=xno}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=MNO
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 2000 0 0 {name=l256 lab=nv}
C {lab_pin.sym} 1020 2000 2 0 {name=l257 lab=vss}
C {lab_pin.sym} 1020 1970 2 0 {name=l258 lab=xno}
C {lab_pin.sym} 1020 2030 2 0 {name=l259 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MIP1_0
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 2100 0 0 {name=l260 lab=t1_0}
C {lab_pin.sym} 20 2100 2 0 {name=l261 lab=vdd}
C {lab_pin.sym} 20 2070 2 0 {name=l262 lab=vdd}
C {lab_pin.sym} 20 2130 2 0 {name=l263 lab=tn1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=MIN1_0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 2100 0 0 {name=l264 lab=t1_0}
C {lab_pin.sym} 220 2100 2 0 {name=l265 lab=vss}
C {lab_pin.sym} 220 2070 2 0 {name=l266 lab=tn1_0}
C {lab_pin.sym} 220 2130 2 0 {name=l267 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=MPU1_0
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2100 0 0 {name=l268 lab=pu}
C {lab_pin.sym} 420 2100 2 0 {name=l269 lab=vdd}
C {lab_pin.sym} 420 2070 2 0 {name=l270 lab=vdd}
C {lab_pin.sym} 420 2130 2 0 {name=l271 lab=sp1_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=MPA1_0
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 2100 0 0 {name=l272 lab=tn1_0}
C {lab_pin.sym} 620 2100 2 0 {name=l273 lab=vdd}
C {lab_pin.sym} 620 2070 2 0 {name=l274 lab=sp1_0}
C {lab_pin.sym} 620 2130 2 0 {name=l275 lab=ix}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=MPB1_0
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 2100 0 0 {name=l276 lab=t1_0}
C {lab_pin.sym} 820 2100 2 0 {name=l277 lab=vdd}
C {lab_pin.sym} 820 2070 2 0 {name=l278 lab=sp1_0}
C {lab_pin.sym} 820 2130 2 0 {name=l279 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=MIP1_1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 2250 0 0 {name=l280 lab=t1_1}
C {lab_pin.sym} 20 2250 2 0 {name=l281 lab=vdd}
C {lab_pin.sym} 20 2220 2 0 {name=l282 lab=vdd}
C {lab_pin.sym} 20 2280 2 0 {name=l283 lab=tn1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2250 0 0 {name=MIN1_1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 2250 0 0 {name=l284 lab=t1_1}
C {lab_pin.sym} 220 2250 2 0 {name=l285 lab=vss}
C {lab_pin.sym} 220 2220 2 0 {name=l286 lab=tn1_1}
C {lab_pin.sym} 220 2280 2 0 {name=l287 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2250 0 0 {name=MPU1_1
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2250 0 0 {name=l288 lab=pu}
C {lab_pin.sym} 420 2250 2 0 {name=l289 lab=vdd}
C {lab_pin.sym} 420 2220 2 0 {name=l290 lab=vdd}
C {lab_pin.sym} 420 2280 2 0 {name=l291 lab=sp1_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2250 0 0 {name=MPA1_1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 2250 0 0 {name=l292 lab=tn1_1}
C {lab_pin.sym} 620 2250 2 0 {name=l293 lab=vdd}
C {lab_pin.sym} 620 2220 2 0 {name=l294 lab=sp1_1}
C {lab_pin.sym} 620 2280 2 0 {name=l295 lab=ix}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2250 0 0 {name=MPB1_1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 2250 0 0 {name=l296 lab=t1_1}
C {lab_pin.sym} 820 2250 2 0 {name=l297 lab=vdd}
C {lab_pin.sym} 820 2220 2 0 {name=l298 lab=sp1_1}
C {lab_pin.sym} 820 2280 2 0 {name=l299 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MIP1_2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 2400 0 0 {name=l300 lab=t1_2}
C {lab_pin.sym} 20 2400 2 0 {name=l301 lab=vdd}
C {lab_pin.sym} 20 2370 2 0 {name=l302 lab=vdd}
C {lab_pin.sym} 20 2430 2 0 {name=l303 lab=tn1_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=MIN1_2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 2400 0 0 {name=l304 lab=t1_2}
C {lab_pin.sym} 220 2400 2 0 {name=l305 lab=vss}
C {lab_pin.sym} 220 2370 2 0 {name=l306 lab=tn1_2}
C {lab_pin.sym} 220 2430 2 0 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MPU1_2
l=10u
w=1u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2400 0 0 {name=l308 lab=pu}
C {lab_pin.sym} 420 2400 2 0 {name=l309 lab=vdd}
C {lab_pin.sym} 420 2370 2 0 {name=l310 lab=vdd}
C {lab_pin.sym} 420 2430 2 0 {name=l311 lab=sp1_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MPA1_2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 2400 0 0 {name=l312 lab=tn1_2}
C {lab_pin.sym} 620 2400 2 0 {name=l313 lab=vdd}
C {lab_pin.sym} 620 2370 2 0 {name=l314 lab=sp1_2}
C {lab_pin.sym} 620 2430 2 0 {name=l315 lab=ix}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MPB1_2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 2400 0 0 {name=l316 lab=t1_2}
C {lab_pin.sym} 820 2400 2 0 {name=l317 lab=vdd}
C {lab_pin.sym} 820 2370 2 0 {name=l318 lab=sp1_2}
C {lab_pin.sym} 820 2430 2 0 {name=l319 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2550 0 0 {name=MIP1_3
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 2550 0 0 {name=l320 lab=t1_3}
C {lab_pin.sym} 20 2550 2 0 {name=l321 lab=vdd}
C {lab_pin.sym} 20 2520 2 0 {name=l322 lab=vdd}
C {lab_pin.sym} 20 2580 2 0 {name=l323 lab=tn1_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2550 0 0 {name=MIN1_3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 2550 0 0 {name=l324 lab=t1_3}
C {lab_pin.sym} 220 2550 2 0 {name=l325 lab=vss}
C {lab_pin.sym} 220 2520 2 0 {name=l326 lab=tn1_3}
C {lab_pin.sym} 220 2580 2 0 {name=l327 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2550 0 0 {name=MPU1_3
l=10u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2550 0 0 {name=l328 lab=pu}
C {lab_pin.sym} 420 2550 2 0 {name=l329 lab=vdd}
C {lab_pin.sym} 420 2520 2 0 {name=l330 lab=vdd}
C {lab_pin.sym} 420 2580 2 0 {name=l331 lab=sp1_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2550 0 0 {name=MPA1_3
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 2550 0 0 {name=l332 lab=tn1_3}
C {lab_pin.sym} 620 2550 2 0 {name=l333 lab=vdd}
C {lab_pin.sym} 620 2520 2 0 {name=l334 lab=sp1_3}
C {lab_pin.sym} 620 2580 2 0 {name=l335 lab=ix}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2550 0 0 {name=MPB1_3
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 2550 0 0 {name=l336 lab=t1_3}
C {lab_pin.sym} 820 2550 2 0 {name=l337 lab=vdd}
C {lab_pin.sym} 820 2520 2 0 {name=l338 lab=sp1_3}
C {lab_pin.sym} 820 2580 2 0 {name=l339 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MIP1_4
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 2700 0 0 {name=l340 lab=t1_4}
C {lab_pin.sym} 20 2700 2 0 {name=l341 lab=vdd}
C {lab_pin.sym} 20 2670 2 0 {name=l342 lab=vdd}
C {lab_pin.sym} 20 2730 2 0 {name=l343 lab=tn1_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2700 0 0 {name=MIN1_4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 2700 0 0 {name=l344 lab=t1_4}
C {lab_pin.sym} 220 2700 2 0 {name=l345 lab=vss}
C {lab_pin.sym} 220 2670 2 0 {name=l346 lab=tn1_4}
C {lab_pin.sym} 220 2730 2 0 {name=l347 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2700 0 0 {name=MPU1_4
l=10u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2700 0 0 {name=l348 lab=pu}
C {lab_pin.sym} 420 2700 2 0 {name=l349 lab=vdd}
C {lab_pin.sym} 420 2670 2 0 {name=l350 lab=vdd}
C {lab_pin.sym} 420 2730 2 0 {name=l351 lab=sp1_4}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2700 0 0 {name=MPA1_4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 2700 0 0 {name=l352 lab=tn1_4}
C {lab_pin.sym} 620 2700 2 0 {name=l353 lab=vdd}
C {lab_pin.sym} 620 2670 2 0 {name=l354 lab=sp1_4}
C {lab_pin.sym} 620 2730 2 0 {name=l355 lab=ix}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=MPB1_4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 2700 0 0 {name=l356 lab=t1_4}
C {lab_pin.sym} 820 2700 2 0 {name=l357 lab=vdd}
C {lab_pin.sym} 820 2670 2 0 {name=l358 lab=sp1_4}
C {lab_pin.sym} 820 2730 2 0 {name=l359 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MIP2_0
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 3000 0 0 {name=l360 lab=t2_0}
C {lab_pin.sym} 20 3000 2 0 {name=l361 lab=vdd}
C {lab_pin.sym} 20 2970 2 0 {name=l362 lab=vdd}
C {lab_pin.sym} 20 3030 2 0 {name=l363 lab=tn2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=MIN2_0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 3000 0 0 {name=l364 lab=t2_0}
C {lab_pin.sym} 220 3000 2 0 {name=l365 lab=vss}
C {lab_pin.sym} 220 2970 2 0 {name=l366 lab=tn2_0}
C {lab_pin.sym} 220 3030 2 0 {name=l367 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=MPU2_0
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 3000 0 0 {name=l368 lab=pu}
C {lab_pin.sym} 420 3000 2 0 {name=l369 lab=vdd}
C {lab_pin.sym} 420 2970 2 0 {name=l370 lab=vdd}
C {lab_pin.sym} 420 3030 2 0 {name=l371 lab=sp2_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3000 0 0 {name=MPA2_0
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 3000 0 0 {name=l372 lab=tn2_0}
C {lab_pin.sym} 620 3000 2 0 {name=l373 lab=vdd}
C {lab_pin.sym} 620 2970 2 0 {name=l374 lab=sp2_0}
C {lab_pin.sym} 620 3030 2 0 {name=l375 lab=iy}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=MPB2_0
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 3000 0 0 {name=l376 lab=t2_0}
C {lab_pin.sym} 820 3000 2 0 {name=l377 lab=vdd}
C {lab_pin.sym} 820 2970 2 0 {name=l378 lab=sp2_0}
C {lab_pin.sym} 820 3030 2 0 {name=l379 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3150 0 0 {name=MIP2_1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 3150 0 0 {name=l380 lab=t2_1}
C {lab_pin.sym} 20 3150 2 0 {name=l381 lab=vdd}
C {lab_pin.sym} 20 3120 2 0 {name=l382 lab=vdd}
C {lab_pin.sym} 20 3180 2 0 {name=l383 lab=tn2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3150 0 0 {name=MIN2_1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 3150 0 0 {name=l384 lab=t2_1}
C {lab_pin.sym} 220 3150 2 0 {name=l385 lab=vss}
C {lab_pin.sym} 220 3120 2 0 {name=l386 lab=tn2_1}
C {lab_pin.sym} 220 3180 2 0 {name=l387 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3150 0 0 {name=MPU2_1
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 3150 0 0 {name=l388 lab=pu}
C {lab_pin.sym} 420 3150 2 0 {name=l389 lab=vdd}
C {lab_pin.sym} 420 3120 2 0 {name=l390 lab=vdd}
C {lab_pin.sym} 420 3180 2 0 {name=l391 lab=sp2_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3150 0 0 {name=MPA2_1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 3150 0 0 {name=l392 lab=tn2_1}
C {lab_pin.sym} 620 3150 2 0 {name=l393 lab=vdd}
C {lab_pin.sym} 620 3120 2 0 {name=l394 lab=sp2_1}
C {lab_pin.sym} 620 3180 2 0 {name=l395 lab=iy}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3150 0 0 {name=MPB2_1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 3150 0 0 {name=l396 lab=t2_1}
C {lab_pin.sym} 820 3150 2 0 {name=l397 lab=vdd}
C {lab_pin.sym} 820 3120 2 0 {name=l398 lab=sp2_1}
C {lab_pin.sym} 820 3180 2 0 {name=l399 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MIP2_2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 3300 0 0 {name=l400 lab=t2_2}
C {lab_pin.sym} 20 3300 2 0 {name=l401 lab=vdd}
C {lab_pin.sym} 20 3270 2 0 {name=l402 lab=vdd}
C {lab_pin.sym} 20 3330 2 0 {name=l403 lab=tn2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3300 0 0 {name=MIN2_2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 3300 0 0 {name=l404 lab=t2_2}
C {lab_pin.sym} 220 3300 2 0 {name=l405 lab=vss}
C {lab_pin.sym} 220 3270 2 0 {name=l406 lab=tn2_2}
C {lab_pin.sym} 220 3330 2 0 {name=l407 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3300 0 0 {name=MPU2_2
l=10u
w=1u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 3300 0 0 {name=l408 lab=pu}
C {lab_pin.sym} 420 3300 2 0 {name=l409 lab=vdd}
C {lab_pin.sym} 420 3270 2 0 {name=l410 lab=vdd}
C {lab_pin.sym} 420 3330 2 0 {name=l411 lab=sp2_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3300 0 0 {name=MPA2_2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 3300 0 0 {name=l412 lab=tn2_2}
C {lab_pin.sym} 620 3300 2 0 {name=l413 lab=vdd}
C {lab_pin.sym} 620 3270 2 0 {name=l414 lab=sp2_2}
C {lab_pin.sym} 620 3330 2 0 {name=l415 lab=iy}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3300 0 0 {name=MPB2_2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 3300 0 0 {name=l416 lab=t2_2}
C {lab_pin.sym} 820 3300 2 0 {name=l417 lab=vdd}
C {lab_pin.sym} 820 3270 2 0 {name=l418 lab=sp2_2}
C {lab_pin.sym} 820 3330 2 0 {name=l419 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3450 0 0 {name=MIP2_3
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 3450 0 0 {name=l420 lab=t2_3}
C {lab_pin.sym} 20 3450 2 0 {name=l421 lab=vdd}
C {lab_pin.sym} 20 3420 2 0 {name=l422 lab=vdd}
C {lab_pin.sym} 20 3480 2 0 {name=l423 lab=tn2_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3450 0 0 {name=MIN2_3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 3450 0 0 {name=l424 lab=t2_3}
C {lab_pin.sym} 220 3450 2 0 {name=l425 lab=vss}
C {lab_pin.sym} 220 3420 2 0 {name=l426 lab=tn2_3}
C {lab_pin.sym} 220 3480 2 0 {name=l427 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3450 0 0 {name=MPU2_3
l=10u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 3450 0 0 {name=l428 lab=pu}
C {lab_pin.sym} 420 3450 2 0 {name=l429 lab=vdd}
C {lab_pin.sym} 420 3420 2 0 {name=l430 lab=vdd}
C {lab_pin.sym} 420 3480 2 0 {name=l431 lab=sp2_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3450 0 0 {name=MPA2_3
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 3450 0 0 {name=l432 lab=tn2_3}
C {lab_pin.sym} 620 3450 2 0 {name=l433 lab=vdd}
C {lab_pin.sym} 620 3420 2 0 {name=l434 lab=sp2_3}
C {lab_pin.sym} 620 3480 2 0 {name=l435 lab=iy}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3450 0 0 {name=MPB2_3
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 3450 0 0 {name=l436 lab=t2_3}
C {lab_pin.sym} 820 3450 2 0 {name=l437 lab=vdd}
C {lab_pin.sym} 820 3420 2 0 {name=l438 lab=sp2_3}
C {lab_pin.sym} 820 3480 2 0 {name=l439 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MIP2_4
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 3600 0 0 {name=l440 lab=t2_4}
C {lab_pin.sym} 20 3600 2 0 {name=l441 lab=vdd}
C {lab_pin.sym} 20 3570 2 0 {name=l442 lab=vdd}
C {lab_pin.sym} 20 3630 2 0 {name=l443 lab=tn2_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3600 0 0 {name=MIN2_4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 3600 0 0 {name=l444 lab=t2_4}
C {lab_pin.sym} 220 3600 2 0 {name=l445 lab=vss}
C {lab_pin.sym} 220 3570 2 0 {name=l446 lab=tn2_4}
C {lab_pin.sym} 220 3630 2 0 {name=l447 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3600 0 0 {name=MPU2_4
l=10u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 3600 0 0 {name=l448 lab=pu}
C {lab_pin.sym} 420 3600 2 0 {name=l449 lab=vdd}
C {lab_pin.sym} 420 3570 2 0 {name=l450 lab=vdd}
C {lab_pin.sym} 420 3630 2 0 {name=l451 lab=sp2_4}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3600 0 0 {name=MPA2_4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 3600 0 0 {name=l452 lab=tn2_4}
C {lab_pin.sym} 620 3600 2 0 {name=l453 lab=vdd}
C {lab_pin.sym} 620 3570 2 0 {name=l454 lab=sp2_4}
C {lab_pin.sym} 620 3630 2 0 {name=l455 lab=iy}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3600 0 0 {name=MPB2_4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 3600 0 0 {name=l456 lab=t2_4}
C {lab_pin.sym} 820 3600 2 0 {name=l457 lab=vdd}
C {lab_pin.sym} 820 3570 2 0 {name=l458 lab=sp2_4}
C {lab_pin.sym} 820 3630 2 0 {name=l459 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MIP3_0
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 3900 0 0 {name=l460 lab=t3_0}
C {lab_pin.sym} 20 3900 2 0 {name=l461 lab=vdd}
C {lab_pin.sym} 20 3870 2 0 {name=l462 lab=vdd}
C {lab_pin.sym} 20 3930 2 0 {name=l463 lab=tn3_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3900 0 0 {name=MIN3_0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 3900 0 0 {name=l464 lab=t3_0}
C {lab_pin.sym} 220 3900 2 0 {name=l465 lab=vss}
C {lab_pin.sym} 220 3870 2 0 {name=l466 lab=tn3_0}
C {lab_pin.sym} 220 3930 2 0 {name=l467 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3900 0 0 {name=MPU3_0
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 3900 0 0 {name=l468 lab=pv}
C {lab_pin.sym} 420 3900 2 0 {name=l469 lab=vdd}
C {lab_pin.sym} 420 3870 2 0 {name=l470 lab=vdd}
C {lab_pin.sym} 420 3930 2 0 {name=l471 lab=sp3_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3900 0 0 {name=MPA3_0
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 3900 0 0 {name=l472 lab=tn3_0}
C {lab_pin.sym} 620 3900 2 0 {name=l473 lab=vdd}
C {lab_pin.sym} 620 3870 2 0 {name=l474 lab=sp3_0}
C {lab_pin.sym} 620 3930 2 0 {name=l475 lab=iout}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3900 0 0 {name=MPB3_0
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 3900 0 0 {name=l476 lab=t3_0}
C {lab_pin.sym} 820 3900 2 0 {name=l477 lab=vdd}
C {lab_pin.sym} 820 3870 2 0 {name=l478 lab=sp3_0}
C {lab_pin.sym} 820 3930 2 0 {name=l479 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4050 0 0 {name=MIP3_1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 4050 0 0 {name=l480 lab=t3_1}
C {lab_pin.sym} 20 4050 2 0 {name=l481 lab=vdd}
C {lab_pin.sym} 20 4020 2 0 {name=l482 lab=vdd}
C {lab_pin.sym} 20 4080 2 0 {name=l483 lab=tn3_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4050 0 0 {name=MIN3_1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 4050 0 0 {name=l484 lab=t3_1}
C {lab_pin.sym} 220 4050 2 0 {name=l485 lab=vss}
C {lab_pin.sym} 220 4020 2 0 {name=l486 lab=tn3_1}
C {lab_pin.sym} 220 4080 2 0 {name=l487 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4050 0 0 {name=MPU3_1
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 4050 0 0 {name=l488 lab=pv}
C {lab_pin.sym} 420 4050 2 0 {name=l489 lab=vdd}
C {lab_pin.sym} 420 4020 2 0 {name=l490 lab=vdd}
C {lab_pin.sym} 420 4080 2 0 {name=l491 lab=sp3_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4050 0 0 {name=MPA3_1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 4050 0 0 {name=l492 lab=tn3_1}
C {lab_pin.sym} 620 4050 2 0 {name=l493 lab=vdd}
C {lab_pin.sym} 620 4020 2 0 {name=l494 lab=sp3_1}
C {lab_pin.sym} 620 4080 2 0 {name=l495 lab=iout}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4050 0 0 {name=MPB3_1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 4050 0 0 {name=l496 lab=t3_1}
C {lab_pin.sym} 820 4050 2 0 {name=l497 lab=vdd}
C {lab_pin.sym} 820 4020 2 0 {name=l498 lab=sp3_1}
C {lab_pin.sym} 820 4080 2 0 {name=l499 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=MIP3_2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 4200 0 0 {name=l500 lab=t3_2}
C {lab_pin.sym} 20 4200 2 0 {name=l501 lab=vdd}
C {lab_pin.sym} 20 4170 2 0 {name=l502 lab=vdd}
C {lab_pin.sym} 20 4230 2 0 {name=l503 lab=tn3_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4200 0 0 {name=MIN3_2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 4200 0 0 {name=l504 lab=t3_2}
C {lab_pin.sym} 220 4200 2 0 {name=l505 lab=vss}
C {lab_pin.sym} 220 4170 2 0 {name=l506 lab=tn3_2}
C {lab_pin.sym} 220 4230 2 0 {name=l507 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4200 0 0 {name=MPU3_2
l=10u
w=1u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 4200 0 0 {name=l508 lab=pv}
C {lab_pin.sym} 420 4200 2 0 {name=l509 lab=vdd}
C {lab_pin.sym} 420 4170 2 0 {name=l510 lab=vdd}
C {lab_pin.sym} 420 4230 2 0 {name=l511 lab=sp3_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4200 0 0 {name=MPA3_2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 4200 0 0 {name=l512 lab=tn3_2}
C {lab_pin.sym} 620 4200 2 0 {name=l513 lab=vdd}
C {lab_pin.sym} 620 4170 2 0 {name=l514 lab=sp3_2}
C {lab_pin.sym} 620 4230 2 0 {name=l515 lab=iout}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4200 0 0 {name=MPB3_2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 4200 0 0 {name=l516 lab=t3_2}
C {lab_pin.sym} 820 4200 2 0 {name=l517 lab=vdd}
C {lab_pin.sym} 820 4170 2 0 {name=l518 lab=sp3_2}
C {lab_pin.sym} 820 4230 2 0 {name=l519 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4350 0 0 {name=MIP3_3
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 4350 0 0 {name=l520 lab=t3_3}
C {lab_pin.sym} 20 4350 2 0 {name=l521 lab=vdd}
C {lab_pin.sym} 20 4320 2 0 {name=l522 lab=vdd}
C {lab_pin.sym} 20 4380 2 0 {name=l523 lab=tn3_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4350 0 0 {name=MIN3_3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 4350 0 0 {name=l524 lab=t3_3}
C {lab_pin.sym} 220 4350 2 0 {name=l525 lab=vss}
C {lab_pin.sym} 220 4320 2 0 {name=l526 lab=tn3_3}
C {lab_pin.sym} 220 4380 2 0 {name=l527 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4350 0 0 {name=MPU3_3
l=10u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 4350 0 0 {name=l528 lab=pv}
C {lab_pin.sym} 420 4350 2 0 {name=l529 lab=vdd}
C {lab_pin.sym} 420 4320 2 0 {name=l530 lab=vdd}
C {lab_pin.sym} 420 4380 2 0 {name=l531 lab=sp3_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4350 0 0 {name=MPA3_3
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 4350 0 0 {name=l532 lab=tn3_3}
C {lab_pin.sym} 620 4350 2 0 {name=l533 lab=vdd}
C {lab_pin.sym} 620 4320 2 0 {name=l534 lab=sp3_3}
C {lab_pin.sym} 620 4380 2 0 {name=l535 lab=iout}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4350 0 0 {name=MPB3_3
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 4350 0 0 {name=l536 lab=t3_3}
C {lab_pin.sym} 820 4350 2 0 {name=l537 lab=vdd}
C {lab_pin.sym} 820 4320 2 0 {name=l538 lab=sp3_3}
C {lab_pin.sym} 820 4380 2 0 {name=l539 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=MIP3_4
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 4500 0 0 {name=l540 lab=t3_4}
C {lab_pin.sym} 20 4500 2 0 {name=l541 lab=vdd}
C {lab_pin.sym} 20 4470 2 0 {name=l542 lab=vdd}
C {lab_pin.sym} 20 4530 2 0 {name=l543 lab=tn3_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4500 0 0 {name=MIN3_4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 4500 0 0 {name=l544 lab=t3_4}
C {lab_pin.sym} 220 4500 2 0 {name=l545 lab=vss}
C {lab_pin.sym} 220 4470 2 0 {name=l546 lab=tn3_4}
C {lab_pin.sym} 220 4530 2 0 {name=l547 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4500 0 0 {name=MPU3_4
l=10u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 4500 0 0 {name=l548 lab=pv}
C {lab_pin.sym} 420 4500 2 0 {name=l549 lab=vdd}
C {lab_pin.sym} 420 4470 2 0 {name=l550 lab=vdd}
C {lab_pin.sym} 420 4530 2 0 {name=l551 lab=sp3_4}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4500 0 0 {name=MPA3_4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 4500 0 0 {name=l552 lab=tn3_4}
C {lab_pin.sym} 620 4500 2 0 {name=l553 lab=vdd}
C {lab_pin.sym} 620 4470 2 0 {name=l554 lab=sp3_4}
C {lab_pin.sym} 620 4530 2 0 {name=l555 lab=iout}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4500 0 0 {name=MPB3_4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 4500 0 0 {name=l556 lab=t3_4}
C {lab_pin.sym} 820 4500 2 0 {name=l557 lab=vdd}
C {lab_pin.sym} 820 4470 2 0 {name=l558 lab=sp3_4}
C {lab_pin.sym} 820 4530 2 0 {name=l559 lab=vss}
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
