v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-AB multiplier of the squarer study, attempt 1: Iout = 40 (I3(3) - I3(1) - I3(2) + IB/2), from three class_ab_squarer cells.} -60 -360 0 0 0.3 0.3 {}
T {MIBC over MIB hold ib on two stacked diodes, and every NMOS copy of IB/6 is such a pair. MPF makes pf, IB/12 a finger.} -60 -330 0 0 0.3 0.3 {}
T {Every PMOS copy is a foot under a top of twenty times its W/L with both gates on one node, which holds the foot near 4 UT.} -60 -300 0 0 0.3 0.3 {}
T {Each input pin sits on six pairs (MXD, MYD) that carry the input and 1.5 IB, 14 fingers of pf plus the DAC at code 16.} -60 -270 0 0 0.3 0.3 {}
T {One pair each (MX1, MX3, MY2, MY3) sinks a sixth of it from c of its squarers, and MCP1 to MCP3 return a sixth of 1.5 IB,} -60 -240 0 0 0.3 0.3 {}
T {so c takes -Ix/6 in squarer 1, -Iy/6 in squarer 2 and -(Ix + Iy)/6 in squarer 3.} -60 -210 0 0 0.3 0.3 {}
T {Node s sums the squarers' outputs: squarer 3 drives into it, squarers 1 and 2 come off it through MRD and MR, and MFS with MWS} -60 -180 0 0 0.3 0.3 {}
T {add IB/4 + IB/24, and the output DAC IB/12 at code 16, which leaves IB/24 less the product over 40 in the diode MSDC over MSD.} -60 -150 0 0 0.3 0.3 {}
T {MOUT copies it 40 times off iout, and MSRC adds 40 x IB/24. The DACs add codes of IB/48 to ix and iy and of IB/192 to s, so a code} -60 -120 0 0 0.3 0.3 {}
T {of the output trim moves iout by 40 IB/192, and the offset that the gain of 40 puts on iout stays inside its range.} -60 -90 0 0 0.3 0.3 {}
T {Every current in the squarers and at s comes from pf, so an error of pf against ib moves the gain and not the offset.} -60 -60 0 0 0.3 0.3 {}
T {MSD and MOUT stand on RL, about 250 kohm, which lifts s some 75 mV so that MR keeps its cascode saturated at ff_hot.} -60 -30 0 0 0.3 0.3 {}
T {MVF, MVR and MDR make vc for the cascodes MCC of the squarers, MDR being one finger of MD at a third of its current.} -60 0 0 0 0.3 0.3 {}
T {MG1 over MG2 hold g two PMOS source-gate voltages at IB/6 below vdd, so b stays clear of vdd at every corner.} -60 30 0 0 0.3 0.3 {}
T {Written by xschem/generator/study_class_ab.py, which holds the sizes; edit it, not this schematic.} -60 60 0 0 0.3 0.3 {}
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
w=2u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 220 0 2 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 -30 2 0 {name=l7 lab=nb}
C {lab_pin.sym} 220 30 2 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MPFN
l=20u
w=2u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 420 0 2 0 {name=l10 lab=vss}
C {lab_pin.sym} 420 -30 2 0 {name=l11 lab=xmpfn}
C {lab_pin.sym} 420 30 2 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MPFNC
l=20u
w=0.5u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 620 0 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 620 -30 2 0 {name=l15 lab=pf}
C {lab_pin.sym} 620 30 2 0 {name=l16 lab=xmpfn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MPUN
l=20u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 820 0 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 820 -30 2 0 {name=l19 lab=xmpun}
C {lab_pin.sym} 820 30 2 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MPUNC
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 1020 0 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 1020 -30 2 0 {name=l23 lab=pu}
C {lab_pin.sym} 1020 30 2 0 {name=l24 lab=xmpun}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MPWN
l=20u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 1220 0 2 0 {name=l26 lab=vss}
C {lab_pin.sym} 1220 -30 2 0 {name=l27 lab=xmpwn}
C {lab_pin.sym} 1220 30 2 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MPWNC
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=ib}
C {lab_pin.sym} 1420 0 2 0 {name=l30 lab=vss}
C {lab_pin.sym} 1420 -30 2 0 {name=l31 lab=pw}
C {lab_pin.sym} 1420 30 2 0 {name=l32 lab=xmpwn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPF
l=10u
w=10u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=pf}
C {lab_pin.sym} 20 300 2 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 270 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 330 2 0 {name=l36 lab=xmpf}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPFC
l=0.5u
w=10u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 300 0 0 {name=l37 lab=pf}
C {lab_pin.sym} 220 300 2 0 {name=l38 lab=vdd}
C {lab_pin.sym} 220 270 2 0 {name=l39 lab=xmpf}
C {lab_pin.sym} 220 330 2 0 {name=l40 lab=pf}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPU
l=10u
w=1u
ng=1
m=32
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 300 0 0 {name=l41 lab=pu}
C {lab_pin.sym} 420 300 2 0 {name=l42 lab=vdd}
C {lab_pin.sym} 420 270 2 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 330 2 0 {name=l44 lab=xmpu}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPUC
l=0.5u
w=1u
ng=1
m=32
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 300 0 0 {name=l45 lab=pu}
C {lab_pin.sym} 620 300 2 0 {name=l46 lab=vdd}
C {lab_pin.sym} 620 270 2 0 {name=l47 lab=xmpu}
C {lab_pin.sym} 620 330 2 0 {name=l48 lab=pu}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPW
l=10u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 300 0 0 {name=l49 lab=pw}
C {lab_pin.sym} 820 300 2 0 {name=l50 lab=vdd}
C {lab_pin.sym} 820 270 2 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 330 2 0 {name=l52 lab=xmpw}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MPWC
l=0.5u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 300 0 0 {name=l53 lab=pw}
C {lab_pin.sym} 1020 300 2 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1020 270 2 0 {name=l55 lab=xmpw}
C {lab_pin.sym} 1020 330 2 0 {name=l56 lab=pw}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MVF
l=10u
w=10u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 300 0 0 {name=l57 lab=pf}
C {lab_pin.sym} 1220 300 2 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1220 270 2 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 330 2 0 {name=l60 lab=xmvf}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MVFC
l=0.5u
w=10u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 300 0 0 {name=l61 lab=pf}
C {lab_pin.sym} 1420 300 2 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1420 270 2 0 {name=l63 lab=xmvf}
C {lab_pin.sym} 1420 330 2 0 {name=l64 lab=vc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MVR
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 300 0 0 {name=l65 lab=vc}
C {lab_pin.sym} 1620 300 2 0 {name=l66 lab=vss}
C {lab_pin.sym} 1620 270 2 0 {name=l67 lab=vc}
C {lab_pin.sym} 1620 330 2 0 {name=l68 lab=yr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MDR
l=40u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 300 0 0 {name=l69 lab=yr}
C {lab_pin.sym} 1820 300 2 0 {name=l70 lab=vss}
C {lab_pin.sym} 1820 270 2 0 {name=l71 lab=yr}
C {lab_pin.sym} 1820 330 2 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MG1
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 300 0 0 {name=l73 lab=xg}
C {lab_pin.sym} 2020 300 2 0 {name=l74 lab=vdd}
C {lab_pin.sym} 2020 270 2 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2020 330 2 0 {name=l76 lab=xg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MG2
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 300 0 0 {name=l77 lab=g}
C {lab_pin.sym} 2220 300 2 0 {name=l78 lab=xg}
C {lab_pin.sym} 2220 270 2 0 {name=l79 lab=xg}
C {lab_pin.sym} 2220 330 2 0 {name=l80 lab=g}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MGN
l=20u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2380 300 0 0 {name=l81 lab=nb}
C {lab_pin.sym} 2420 300 2 0 {name=l82 lab=vss}
C {lab_pin.sym} 2420 270 2 0 {name=l83 lab=xmgn}
C {lab_pin.sym} 2420 330 2 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=MGNC
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 300 0 0 {name=l85 lab=ib}
C {lab_pin.sym} 2620 300 2 0 {name=l86 lab=vss}
C {lab_pin.sym} 2620 270 2 0 {name=l87 lab=g}
C {lab_pin.sym} 2620 330 2 0 {name=l88 lab=xmgn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MFX
l=10u
w=10u
ng=1
m=14
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l89 lab=pf}
C {lab_pin.sym} 20 600 2 0 {name=l90 lab=vdd}
C {lab_pin.sym} 20 570 2 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 630 2 0 {name=l92 lab=xmfx}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MFXC
l=0.5u
w=10u
ng=1
m=14
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 600 0 0 {name=l93 lab=pf}
C {lab_pin.sym} 220 600 2 0 {name=l94 lab=vdd}
C {lab_pin.sym} 220 570 2 0 {name=l95 lab=xmfx}
C {lab_pin.sym} 220 630 2 0 {name=l96 lab=ix}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MXDC
l=20u
w=0.5u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 600 0 0 {name=l97 lab=ix}
C {lab_pin.sym} 420 600 2 0 {name=l98 lab=vss}
C {lab_pin.sym} 420 570 2 0 {name=l99 lab=ix}
C {lab_pin.sym} 420 630 2 0 {name=l100 lab=xx}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MXD
l=20u
w=2u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 600 0 0 {name=l101 lab=xx}
C {lab_pin.sym} 620 600 2 0 {name=l102 lab=vss}
C {lab_pin.sym} 620 570 2 0 {name=l103 lab=xx}
C {lab_pin.sym} 620 630 2 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MX1
l=20u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 600 0 0 {name=l105 lab=xx}
C {lab_pin.sym} 820 600 2 0 {name=l106 lab=vss}
C {lab_pin.sym} 820 570 2 0 {name=l107 lab=xmx1}
C {lab_pin.sym} 820 630 2 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MX1C
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 600 0 0 {name=l109 lab=ix}
C {lab_pin.sym} 1020 600 2 0 {name=l110 lab=vss}
C {lab_pin.sym} 1020 570 2 0 {name=l111 lab=c1}
C {lab_pin.sym} 1020 630 2 0 {name=l112 lab=xmx1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MX3
l=20u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 600 0 0 {name=l113 lab=xx}
C {lab_pin.sym} 1220 600 2 0 {name=l114 lab=vss}
C {lab_pin.sym} 1220 570 2 0 {name=l115 lab=xmx3}
C {lab_pin.sym} 1220 630 2 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MX3C
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 600 0 0 {name=l117 lab=ix}
C {lab_pin.sym} 1420 600 2 0 {name=l118 lab=vss}
C {lab_pin.sym} 1420 570 2 0 {name=l119 lab=c3}
C {lab_pin.sym} 1420 630 2 0 {name=l120 lab=xmx3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MFY
l=10u
w=10u
ng=1
m=14
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 900 0 0 {name=l121 lab=pf}
C {lab_pin.sym} 20 900 2 0 {name=l122 lab=vdd}
C {lab_pin.sym} 20 870 2 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 930 2 0 {name=l124 lab=xmfy}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MFYC
l=0.5u
w=10u
ng=1
m=14
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 900 0 0 {name=l125 lab=pf}
C {lab_pin.sym} 220 900 2 0 {name=l126 lab=vdd}
C {lab_pin.sym} 220 870 2 0 {name=l127 lab=xmfy}
C {lab_pin.sym} 220 930 2 0 {name=l128 lab=iy}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MYDC
l=20u
w=0.5u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 900 0 0 {name=l129 lab=iy}
C {lab_pin.sym} 420 900 2 0 {name=l130 lab=vss}
C {lab_pin.sym} 420 870 2 0 {name=l131 lab=iy}
C {lab_pin.sym} 420 930 2 0 {name=l132 lab=xy}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MYD
l=20u
w=2u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 900 0 0 {name=l133 lab=xy}
C {lab_pin.sym} 620 900 2 0 {name=l134 lab=vss}
C {lab_pin.sym} 620 870 2 0 {name=l135 lab=xy}
C {lab_pin.sym} 620 930 2 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MY2
l=20u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 900 0 0 {name=l137 lab=xy}
C {lab_pin.sym} 820 900 2 0 {name=l138 lab=vss}
C {lab_pin.sym} 820 870 2 0 {name=l139 lab=xmy2}
C {lab_pin.sym} 820 930 2 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MY2C
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 900 0 0 {name=l141 lab=iy}
C {lab_pin.sym} 1020 900 2 0 {name=l142 lab=vss}
C {lab_pin.sym} 1020 870 2 0 {name=l143 lab=c2}
C {lab_pin.sym} 1020 930 2 0 {name=l144 lab=xmy2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MY3
l=20u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 900 0 0 {name=l145 lab=xy}
C {lab_pin.sym} 1220 900 2 0 {name=l146 lab=vss}
C {lab_pin.sym} 1220 870 2 0 {name=l147 lab=xmy3}
C {lab_pin.sym} 1220 930 2 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MY3C
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 900 0 0 {name=l149 lab=iy}
C {lab_pin.sym} 1420 900 2 0 {name=l150 lab=vss}
C {lab_pin.sym} 1420 870 2 0 {name=l151 lab=c3}
C {lab_pin.sym} 1420 930 2 0 {name=l152 lab=xmy3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MCP1
l=10u
w=10u
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 1200 0 0 {name=l153 lab=pf}
C {lab_pin.sym} 20 1200 2 0 {name=l154 lab=vdd}
C {lab_pin.sym} 20 1170 2 0 {name=l155 lab=vdd}
C {lab_pin.sym} 20 1230 2 0 {name=l156 lab=xmcp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MCP1C
l=0.5u
w=10u
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 1200 0 0 {name=l157 lab=pf}
C {lab_pin.sym} 220 1200 2 0 {name=l158 lab=vdd}
C {lab_pin.sym} 220 1170 2 0 {name=l159 lab=xmcp1}
C {lab_pin.sym} 220 1230 2 0 {name=l160 lab=c1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MCP2
l=10u
w=10u
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 1200 0 0 {name=l161 lab=pf}
C {lab_pin.sym} 420 1200 2 0 {name=l162 lab=vdd}
C {lab_pin.sym} 420 1170 2 0 {name=l163 lab=vdd}
C {lab_pin.sym} 420 1230 2 0 {name=l164 lab=xmcp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MCP2C
l=0.5u
w=10u
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1200 0 0 {name=l165 lab=pf}
C {lab_pin.sym} 620 1200 2 0 {name=l166 lab=vdd}
C {lab_pin.sym} 620 1170 2 0 {name=l167 lab=xmcp2}
C {lab_pin.sym} 620 1230 2 0 {name=l168 lab=c2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MCP3
l=10u
w=10u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 1200 0 0 {name=l169 lab=pf}
C {lab_pin.sym} 820 1200 2 0 {name=l170 lab=vdd}
C {lab_pin.sym} 820 1170 2 0 {name=l171 lab=vdd}
C {lab_pin.sym} 820 1230 2 0 {name=l172 lab=xmcp3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MCP3C
l=0.5u
w=10u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 1200 0 0 {name=l173 lab=pf}
C {lab_pin.sym} 1020 1200 2 0 {name=l174 lab=vdd}
C {lab_pin.sym} 1020 1170 2 0 {name=l175 lab=xmcp3}
C {lab_pin.sym} 1020 1230 2 0 {name=l176 lab=c3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MRDC
l=20u
w=0.5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1500 0 0 {name=l177 lab=r12}
C {lab_pin.sym} 20 1500 2 0 {name=l178 lab=vss}
C {lab_pin.sym} 20 1470 2 0 {name=l179 lab=r12}
C {lab_pin.sym} 20 1530 2 0 {name=l180 lab=xr12}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MRD
l=20u
w=4u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1500 0 0 {name=l181 lab=xr12}
C {lab_pin.sym} 220 1500 2 0 {name=l182 lab=vss}
C {lab_pin.sym} 220 1470 2 0 {name=l183 lab=xr12}
C {lab_pin.sym} 220 1530 2 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MR
l=20u
w=4u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1500 0 0 {name=l185 lab=xr12}
C {lab_pin.sym} 420 1500 2 0 {name=l186 lab=vss}
C {lab_pin.sym} 420 1470 2 0 {name=l187 lab=xmr}
C {lab_pin.sym} 420 1530 2 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MRC
l=20u
w=0.5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1500 0 0 {name=l189 lab=r12}
C {lab_pin.sym} 620 1500 2 0 {name=l190 lab=vss}
C {lab_pin.sym} 620 1470 2 0 {name=l191 lab=s}
C {lab_pin.sym} 620 1530 2 0 {name=l192 lab=xmr}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MFS
l=10u
w=10u
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 1500 0 0 {name=l193 lab=pf}
C {lab_pin.sym} 820 1500 2 0 {name=l194 lab=vdd}
C {lab_pin.sym} 820 1470 2 0 {name=l195 lab=vdd}
C {lab_pin.sym} 820 1530 2 0 {name=l196 lab=xmfs}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MFSC
l=0.5u
w=10u
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 1500 0 0 {name=l197 lab=pf}
C {lab_pin.sym} 1020 1500 2 0 {name=l198 lab=vdd}
C {lab_pin.sym} 1020 1470 2 0 {name=l199 lab=xmfs}
C {lab_pin.sym} 1020 1530 2 0 {name=l200 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MWS
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1500 0 0 {name=l201 lab=pw}
C {lab_pin.sym} 1220 1500 2 0 {name=l202 lab=vdd}
C {lab_pin.sym} 1220 1470 2 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1220 1530 2 0 {name=l204 lab=xmws}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=MWSC
l=0.5u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1500 0 0 {name=l205 lab=pw}
C {lab_pin.sym} 1420 1500 2 0 {name=l206 lab=vdd}
C {lab_pin.sym} 1420 1470 2 0 {name=l207 lab=xmws}
C {lab_pin.sym} 1420 1530 2 0 {name=l208 lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MSDC
l=40u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1500 0 0 {name=l209 lab=s}
C {lab_pin.sym} 1620 1500 2 0 {name=l210 lab=vss}
C {lab_pin.sym} 1620 1470 2 0 {name=l211 lab=s}
C {lab_pin.sym} 1620 1530 2 0 {name=l212 lab=xs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MSD
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 1500 0 0 {name=l213 lab=xs}
C {lab_pin.sym} 1820 1500 2 0 {name=l214 lab=vss}
C {lab_pin.sym} 1820 1470 2 0 {name=l215 lab=xs}
C {lab_pin.sym} 1820 1530 2 0 {name=l216 lab=lift}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MOUT
l=20u
w=0.5u
ng=1
m=40
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 1500 0 0 {name=l217 lab=xs}
C {lab_pin.sym} 2020 1500 2 0 {name=l218 lab=vss}
C {lab_pin.sym} 2020 1470 2 0 {name=l219 lab=xout}
C {lab_pin.sym} 2020 1530 2 0 {name=l220 lab=lift}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1500 0 0 {name=MOUTC
l=40u
w=0.5u
ng=1
m=40
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 1500 0 0 {name=l221 lab=s}
C {lab_pin.sym} 2220 1500 2 0 {name=l222 lab=vss}
C {lab_pin.sym} 2220 1470 2 0 {name=l223 lab=iout}
C {lab_pin.sym} 2220 1530 2 0 {name=l224 lab=xout}
C {sg13g2_pr/rppd.sym} 2400 1500 0 0 {name=RL
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=11
m=1
}
C {lab_pin.sym} 2400 1470 2 0 {name=l225 lab=lift}
C {lab_pin.sym} 2400 1530 2 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1500 0 0 {name=MSRC
l=10u
w=10u
ng=1
m=20
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2580 1500 0 0 {name=l227 lab=pf}
C {lab_pin.sym} 2620 1500 2 0 {name=l228 lab=vdd}
C {lab_pin.sym} 2620 1470 2 0 {name=l229 lab=vdd}
C {lab_pin.sym} 2620 1530 2 0 {name=l230 lab=xmsrc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=MSRCC
l=0.5u
w=10u
ng=1
m=20
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2780 1500 0 0 {name=l231 lab=pf}
C {lab_pin.sym} 2820 1500 2 0 {name=l232 lab=vdd}
C {lab_pin.sym} 2820 1470 2 0 {name=l233 lab=xmsrc}
C {lab_pin.sym} 2820 1530 2 0 {name=l234 lab=iout}
C {study/class_ab/class_ab_squarer.sym} 0 1800 0 0 {name=XS1}
C {lab_pin.sym} 0 1600 2 0 {name=l235 lab=vdd}
C {lab_pin.sym} 0 2000 2 0 {name=l236 lab=vss}
C {lab_pin.sym} -140 1680 0 0 {name=l237 lab=g}
C {lab_pin.sym} -140 1740 0 0 {name=l238 lab=pf}
C {lab_pin.sym} -140 1800 0 0 {name=l239 lab=vc}
C {lab_pin.sym} 140 1740 2 0 {name=l240 lab=c1}
C {lab_pin.sym} 140 1860 2 0 {name=l241 lab=r12}
C {study/class_ab/class_ab_squarer.sym} 400 1800 0 0 {name=XS2}
C {lab_pin.sym} 400 1600 2 0 {name=l242 lab=vdd}
C {lab_pin.sym} 400 2000 2 0 {name=l243 lab=vss}
C {lab_pin.sym} 260 1680 0 0 {name=l244 lab=g}
C {lab_pin.sym} 260 1740 0 0 {name=l245 lab=pf}
C {lab_pin.sym} 260 1800 0 0 {name=l246 lab=vc}
C {lab_pin.sym} 540 1740 2 0 {name=l247 lab=c2}
C {lab_pin.sym} 540 1860 2 0 {name=l248 lab=r12}
C {study/class_ab/class_ab_squarer.sym} 800 1800 0 0 {name=XS3}
C {lab_pin.sym} 800 1600 2 0 {name=l249 lab=vdd}
C {lab_pin.sym} 800 2000 2 0 {name=l250 lab=vss}
C {lab_pin.sym} 660 1680 0 0 {name=l251 lab=g}
C {lab_pin.sym} 660 1740 0 0 {name=l252 lab=pf}
C {lab_pin.sym} 660 1800 0 0 {name=l253 lab=vc}
C {lab_pin.sym} 940 1740 2 0 {name=l254 lab=c3}
C {lab_pin.sym} 940 1860 2 0 {name=l255 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MIP10
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 2100 0 0 {name=l256 lab=t1_0}
C {lab_pin.sym} 20 2100 2 0 {name=l257 lab=vdd}
C {lab_pin.sym} 20 2070 2 0 {name=l258 lab=vdd}
C {lab_pin.sym} 20 2130 2 0 {name=l259 lab=t1_0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=MIN10
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 2100 0 0 {name=l260 lab=t1_0}
C {lab_pin.sym} 220 2100 2 0 {name=l261 lab=vss}
C {lab_pin.sym} 220 2070 2 0 {name=l262 lab=t1_0n}
C {lab_pin.sym} 220 2130 2 0 {name=l263 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=MU10
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2100 0 0 {name=l264 lab=pw}
C {lab_pin.sym} 420 2100 2 0 {name=l265 lab=vdd}
C {lab_pin.sym} 420 2070 2 0 {name=l266 lab=vdd}
C {lab_pin.sym} 420 2130 2 0 {name=l267 lab=xmu10}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=MU10C
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 2100 0 0 {name=l268 lab=pw}
C {lab_pin.sym} 620 2100 2 0 {name=l269 lab=vdd}
C {lab_pin.sym} 620 2070 2 0 {name=l270 lab=xmu10}
C {lab_pin.sym} 620 2130 2 0 {name=l271 lab=u10}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=MW10
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 2100 0 0 {name=l272 lab=t1_0n}
C {lab_pin.sym} 820 2100 2 0 {name=l273 lab=vdd}
C {lab_pin.sym} 820 2070 2 0 {name=l274 lab=u10}
C {lab_pin.sym} 820 2130 2 0 {name=l275 lab=ix}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MIP11
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 2400 0 0 {name=l276 lab=t1_1}
C {lab_pin.sym} 20 2400 2 0 {name=l277 lab=vdd}
C {lab_pin.sym} 20 2370 2 0 {name=l278 lab=vdd}
C {lab_pin.sym} 20 2430 2 0 {name=l279 lab=t1_1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=MIN11
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 2400 0 0 {name=l280 lab=t1_1}
C {lab_pin.sym} 220 2400 2 0 {name=l281 lab=vss}
C {lab_pin.sym} 220 2370 2 0 {name=l282 lab=t1_1n}
C {lab_pin.sym} 220 2430 2 0 {name=l283 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MU11
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2400 0 0 {name=l284 lab=pw}
C {lab_pin.sym} 420 2400 2 0 {name=l285 lab=vdd}
C {lab_pin.sym} 420 2370 2 0 {name=l286 lab=vdd}
C {lab_pin.sym} 420 2430 2 0 {name=l287 lab=xmu11}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MU11C
l=0.5u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 2400 0 0 {name=l288 lab=pw}
C {lab_pin.sym} 620 2400 2 0 {name=l289 lab=vdd}
C {lab_pin.sym} 620 2370 2 0 {name=l290 lab=xmu11}
C {lab_pin.sym} 620 2430 2 0 {name=l291 lab=u11}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MW11
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 2400 0 0 {name=l292 lab=t1_1n}
C {lab_pin.sym} 820 2400 2 0 {name=l293 lab=vdd}
C {lab_pin.sym} 820 2370 2 0 {name=l294 lab=u11}
C {lab_pin.sym} 820 2430 2 0 {name=l295 lab=ix}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MIP12
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 2700 0 0 {name=l296 lab=t1_2}
C {lab_pin.sym} 20 2700 2 0 {name=l297 lab=vdd}
C {lab_pin.sym} 20 2670 2 0 {name=l298 lab=vdd}
C {lab_pin.sym} 20 2730 2 0 {name=l299 lab=t1_2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2700 0 0 {name=MIN12
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 2700 0 0 {name=l300 lab=t1_2}
C {lab_pin.sym} 220 2700 2 0 {name=l301 lab=vss}
C {lab_pin.sym} 220 2670 2 0 {name=l302 lab=t1_2n}
C {lab_pin.sym} 220 2730 2 0 {name=l303 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2700 0 0 {name=MU12
l=10u
w=1u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2700 0 0 {name=l304 lab=pw}
C {lab_pin.sym} 420 2700 2 0 {name=l305 lab=vdd}
C {lab_pin.sym} 420 2670 2 0 {name=l306 lab=vdd}
C {lab_pin.sym} 420 2730 2 0 {name=l307 lab=xmu12}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2700 0 0 {name=MU12C
l=0.5u
w=1u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 2700 0 0 {name=l308 lab=pw}
C {lab_pin.sym} 620 2700 2 0 {name=l309 lab=vdd}
C {lab_pin.sym} 620 2670 2 0 {name=l310 lab=xmu12}
C {lab_pin.sym} 620 2730 2 0 {name=l311 lab=u12}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=MW12
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 2700 0 0 {name=l312 lab=t1_2n}
C {lab_pin.sym} 820 2700 2 0 {name=l313 lab=vdd}
C {lab_pin.sym} 820 2670 2 0 {name=l314 lab=u12}
C {lab_pin.sym} 820 2730 2 0 {name=l315 lab=ix}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MIP13
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 3000 0 0 {name=l316 lab=t1_3}
C {lab_pin.sym} 20 3000 2 0 {name=l317 lab=vdd}
C {lab_pin.sym} 20 2970 2 0 {name=l318 lab=vdd}
C {lab_pin.sym} 20 3030 2 0 {name=l319 lab=t1_3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=MIN13
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 3000 0 0 {name=l320 lab=t1_3}
C {lab_pin.sym} 220 3000 2 0 {name=l321 lab=vss}
C {lab_pin.sym} 220 2970 2 0 {name=l322 lab=t1_3n}
C {lab_pin.sym} 220 3030 2 0 {name=l323 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=MU13
l=10u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 3000 0 0 {name=l324 lab=pw}
C {lab_pin.sym} 420 3000 2 0 {name=l325 lab=vdd}
C {lab_pin.sym} 420 2970 2 0 {name=l326 lab=vdd}
C {lab_pin.sym} 420 3030 2 0 {name=l327 lab=xmu13}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3000 0 0 {name=MU13C
l=0.5u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 3000 0 0 {name=l328 lab=pw}
C {lab_pin.sym} 620 3000 2 0 {name=l329 lab=vdd}
C {lab_pin.sym} 620 2970 2 0 {name=l330 lab=xmu13}
C {lab_pin.sym} 620 3030 2 0 {name=l331 lab=u13}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=MW13
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 3000 0 0 {name=l332 lab=t1_3n}
C {lab_pin.sym} 820 3000 2 0 {name=l333 lab=vdd}
C {lab_pin.sym} 820 2970 2 0 {name=l334 lab=u13}
C {lab_pin.sym} 820 3030 2 0 {name=l335 lab=ix}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MIP14
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 3300 0 0 {name=l336 lab=t1_4}
C {lab_pin.sym} 20 3300 2 0 {name=l337 lab=vdd}
C {lab_pin.sym} 20 3270 2 0 {name=l338 lab=vdd}
C {lab_pin.sym} 20 3330 2 0 {name=l339 lab=t1_4n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3300 0 0 {name=MIN14
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 3300 0 0 {name=l340 lab=t1_4}
C {lab_pin.sym} 220 3300 2 0 {name=l341 lab=vss}
C {lab_pin.sym} 220 3270 2 0 {name=l342 lab=t1_4n}
C {lab_pin.sym} 220 3330 2 0 {name=l343 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3300 0 0 {name=MU14
l=10u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 3300 0 0 {name=l344 lab=pw}
C {lab_pin.sym} 420 3300 2 0 {name=l345 lab=vdd}
C {lab_pin.sym} 420 3270 2 0 {name=l346 lab=vdd}
C {lab_pin.sym} 420 3330 2 0 {name=l347 lab=xmu14}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3300 0 0 {name=MU14C
l=0.5u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 3300 0 0 {name=l348 lab=pw}
C {lab_pin.sym} 620 3300 2 0 {name=l349 lab=vdd}
C {lab_pin.sym} 620 3270 2 0 {name=l350 lab=xmu14}
C {lab_pin.sym} 620 3330 2 0 {name=l351 lab=u14}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3300 0 0 {name=MW14
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 3300 0 0 {name=l352 lab=t1_4n}
C {lab_pin.sym} 820 3300 2 0 {name=l353 lab=vdd}
C {lab_pin.sym} 820 3270 2 0 {name=l354 lab=u14}
C {lab_pin.sym} 820 3330 2 0 {name=l355 lab=ix}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MIP20
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 3600 0 0 {name=l356 lab=t2_0}
C {lab_pin.sym} 20 3600 2 0 {name=l357 lab=vdd}
C {lab_pin.sym} 20 3570 2 0 {name=l358 lab=vdd}
C {lab_pin.sym} 20 3630 2 0 {name=l359 lab=t2_0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3600 0 0 {name=MIN20
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 3600 0 0 {name=l360 lab=t2_0}
C {lab_pin.sym} 220 3600 2 0 {name=l361 lab=vss}
C {lab_pin.sym} 220 3570 2 0 {name=l362 lab=t2_0n}
C {lab_pin.sym} 220 3630 2 0 {name=l363 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3600 0 0 {name=MU20
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 3600 0 0 {name=l364 lab=pw}
C {lab_pin.sym} 420 3600 2 0 {name=l365 lab=vdd}
C {lab_pin.sym} 420 3570 2 0 {name=l366 lab=vdd}
C {lab_pin.sym} 420 3630 2 0 {name=l367 lab=xmu20}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3600 0 0 {name=MU20C
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 3600 0 0 {name=l368 lab=pw}
C {lab_pin.sym} 620 3600 2 0 {name=l369 lab=vdd}
C {lab_pin.sym} 620 3570 2 0 {name=l370 lab=xmu20}
C {lab_pin.sym} 620 3630 2 0 {name=l371 lab=u20}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3600 0 0 {name=MW20
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 3600 0 0 {name=l372 lab=t2_0n}
C {lab_pin.sym} 820 3600 2 0 {name=l373 lab=vdd}
C {lab_pin.sym} 820 3570 2 0 {name=l374 lab=u20}
C {lab_pin.sym} 820 3630 2 0 {name=l375 lab=iy}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MIP21
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 3900 0 0 {name=l376 lab=t2_1}
C {lab_pin.sym} 20 3900 2 0 {name=l377 lab=vdd}
C {lab_pin.sym} 20 3870 2 0 {name=l378 lab=vdd}
C {lab_pin.sym} 20 3930 2 0 {name=l379 lab=t2_1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3900 0 0 {name=MIN21
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 3900 0 0 {name=l380 lab=t2_1}
C {lab_pin.sym} 220 3900 2 0 {name=l381 lab=vss}
C {lab_pin.sym} 220 3870 2 0 {name=l382 lab=t2_1n}
C {lab_pin.sym} 220 3930 2 0 {name=l383 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3900 0 0 {name=MU21
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 3900 0 0 {name=l384 lab=pw}
C {lab_pin.sym} 420 3900 2 0 {name=l385 lab=vdd}
C {lab_pin.sym} 420 3870 2 0 {name=l386 lab=vdd}
C {lab_pin.sym} 420 3930 2 0 {name=l387 lab=xmu21}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3900 0 0 {name=MU21C
l=0.5u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 3900 0 0 {name=l388 lab=pw}
C {lab_pin.sym} 620 3900 2 0 {name=l389 lab=vdd}
C {lab_pin.sym} 620 3870 2 0 {name=l390 lab=xmu21}
C {lab_pin.sym} 620 3930 2 0 {name=l391 lab=u21}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3900 0 0 {name=MW21
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 3900 0 0 {name=l392 lab=t2_1n}
C {lab_pin.sym} 820 3900 2 0 {name=l393 lab=vdd}
C {lab_pin.sym} 820 3870 2 0 {name=l394 lab=u21}
C {lab_pin.sym} 820 3930 2 0 {name=l395 lab=iy}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=MIP22
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 4200 0 0 {name=l396 lab=t2_2}
C {lab_pin.sym} 20 4200 2 0 {name=l397 lab=vdd}
C {lab_pin.sym} 20 4170 2 0 {name=l398 lab=vdd}
C {lab_pin.sym} 20 4230 2 0 {name=l399 lab=t2_2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4200 0 0 {name=MIN22
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 4200 0 0 {name=l400 lab=t2_2}
C {lab_pin.sym} 220 4200 2 0 {name=l401 lab=vss}
C {lab_pin.sym} 220 4170 2 0 {name=l402 lab=t2_2n}
C {lab_pin.sym} 220 4230 2 0 {name=l403 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4200 0 0 {name=MU22
l=10u
w=1u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 4200 0 0 {name=l404 lab=pw}
C {lab_pin.sym} 420 4200 2 0 {name=l405 lab=vdd}
C {lab_pin.sym} 420 4170 2 0 {name=l406 lab=vdd}
C {lab_pin.sym} 420 4230 2 0 {name=l407 lab=xmu22}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4200 0 0 {name=MU22C
l=0.5u
w=1u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 4200 0 0 {name=l408 lab=pw}
C {lab_pin.sym} 620 4200 2 0 {name=l409 lab=vdd}
C {lab_pin.sym} 620 4170 2 0 {name=l410 lab=xmu22}
C {lab_pin.sym} 620 4230 2 0 {name=l411 lab=u22}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4200 0 0 {name=MW22
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 4200 0 0 {name=l412 lab=t2_2n}
C {lab_pin.sym} 820 4200 2 0 {name=l413 lab=vdd}
C {lab_pin.sym} 820 4170 2 0 {name=l414 lab=u22}
C {lab_pin.sym} 820 4230 2 0 {name=l415 lab=iy}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=MIP23
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 4500 0 0 {name=l416 lab=t2_3}
C {lab_pin.sym} 20 4500 2 0 {name=l417 lab=vdd}
C {lab_pin.sym} 20 4470 2 0 {name=l418 lab=vdd}
C {lab_pin.sym} 20 4530 2 0 {name=l419 lab=t2_3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4500 0 0 {name=MIN23
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 4500 0 0 {name=l420 lab=t2_3}
C {lab_pin.sym} 220 4500 2 0 {name=l421 lab=vss}
C {lab_pin.sym} 220 4470 2 0 {name=l422 lab=t2_3n}
C {lab_pin.sym} 220 4530 2 0 {name=l423 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4500 0 0 {name=MU23
l=10u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 4500 0 0 {name=l424 lab=pw}
C {lab_pin.sym} 420 4500 2 0 {name=l425 lab=vdd}
C {lab_pin.sym} 420 4470 2 0 {name=l426 lab=vdd}
C {lab_pin.sym} 420 4530 2 0 {name=l427 lab=xmu23}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4500 0 0 {name=MU23C
l=0.5u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 4500 0 0 {name=l428 lab=pw}
C {lab_pin.sym} 620 4500 2 0 {name=l429 lab=vdd}
C {lab_pin.sym} 620 4470 2 0 {name=l430 lab=xmu23}
C {lab_pin.sym} 620 4530 2 0 {name=l431 lab=u23}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4500 0 0 {name=MW23
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 4500 0 0 {name=l432 lab=t2_3n}
C {lab_pin.sym} 820 4500 2 0 {name=l433 lab=vdd}
C {lab_pin.sym} 820 4470 2 0 {name=l434 lab=u23}
C {lab_pin.sym} 820 4530 2 0 {name=l435 lab=iy}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4800 0 0 {name=MIP24
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 4800 0 0 {name=l436 lab=t2_4}
C {lab_pin.sym} 20 4800 2 0 {name=l437 lab=vdd}
C {lab_pin.sym} 20 4770 2 0 {name=l438 lab=vdd}
C {lab_pin.sym} 20 4830 2 0 {name=l439 lab=t2_4n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4800 0 0 {name=MIN24
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 4800 0 0 {name=l440 lab=t2_4}
C {lab_pin.sym} 220 4800 2 0 {name=l441 lab=vss}
C {lab_pin.sym} 220 4770 2 0 {name=l442 lab=t2_4n}
C {lab_pin.sym} 220 4830 2 0 {name=l443 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4800 0 0 {name=MU24
l=10u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 4800 0 0 {name=l444 lab=pw}
C {lab_pin.sym} 420 4800 2 0 {name=l445 lab=vdd}
C {lab_pin.sym} 420 4770 2 0 {name=l446 lab=vdd}
C {lab_pin.sym} 420 4830 2 0 {name=l447 lab=xmu24}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4800 0 0 {name=MU24C
l=0.5u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 4800 0 0 {name=l448 lab=pw}
C {lab_pin.sym} 620 4800 2 0 {name=l449 lab=vdd}
C {lab_pin.sym} 620 4770 2 0 {name=l450 lab=xmu24}
C {lab_pin.sym} 620 4830 2 0 {name=l451 lab=u24}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4800 0 0 {name=MW24
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 4800 0 0 {name=l452 lab=t2_4n}
C {lab_pin.sym} 820 4800 2 0 {name=l453 lab=vdd}
C {lab_pin.sym} 820 4770 2 0 {name=l454 lab=u24}
C {lab_pin.sym} 820 4830 2 0 {name=l455 lab=iy}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5100 0 0 {name=MIP30
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 5100 0 0 {name=l456 lab=t3_0}
C {lab_pin.sym} 20 5100 2 0 {name=l457 lab=vdd}
C {lab_pin.sym} 20 5070 2 0 {name=l458 lab=vdd}
C {lab_pin.sym} 20 5130 2 0 {name=l459 lab=t3_0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 5100 0 0 {name=MIN30
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 5100 0 0 {name=l460 lab=t3_0}
C {lab_pin.sym} 220 5100 2 0 {name=l461 lab=vss}
C {lab_pin.sym} 220 5070 2 0 {name=l462 lab=t3_0n}
C {lab_pin.sym} 220 5130 2 0 {name=l463 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5100 0 0 {name=MU30
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 5100 0 0 {name=l464 lab=pu}
C {lab_pin.sym} 420 5100 2 0 {name=l465 lab=vdd}
C {lab_pin.sym} 420 5070 2 0 {name=l466 lab=vdd}
C {lab_pin.sym} 420 5130 2 0 {name=l467 lab=xmu30}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5100 0 0 {name=MU30C
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 5100 0 0 {name=l468 lab=pu}
C {lab_pin.sym} 620 5100 2 0 {name=l469 lab=vdd}
C {lab_pin.sym} 620 5070 2 0 {name=l470 lab=xmu30}
C {lab_pin.sym} 620 5130 2 0 {name=l471 lab=u30}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 5100 0 0 {name=MW30
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 5100 0 0 {name=l472 lab=t3_0n}
C {lab_pin.sym} 820 5100 2 0 {name=l473 lab=vdd}
C {lab_pin.sym} 820 5070 2 0 {name=l474 lab=u30}
C {lab_pin.sym} 820 5130 2 0 {name=l475 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5400 0 0 {name=MIP31
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 5400 0 0 {name=l476 lab=t3_1}
C {lab_pin.sym} 20 5400 2 0 {name=l477 lab=vdd}
C {lab_pin.sym} 20 5370 2 0 {name=l478 lab=vdd}
C {lab_pin.sym} 20 5430 2 0 {name=l479 lab=t3_1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 5400 0 0 {name=MIN31
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 5400 0 0 {name=l480 lab=t3_1}
C {lab_pin.sym} 220 5400 2 0 {name=l481 lab=vss}
C {lab_pin.sym} 220 5370 2 0 {name=l482 lab=t3_1n}
C {lab_pin.sym} 220 5430 2 0 {name=l483 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5400 0 0 {name=MU31
l=10u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 5400 0 0 {name=l484 lab=pu}
C {lab_pin.sym} 420 5400 2 0 {name=l485 lab=vdd}
C {lab_pin.sym} 420 5370 2 0 {name=l486 lab=vdd}
C {lab_pin.sym} 420 5430 2 0 {name=l487 lab=xmu31}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5400 0 0 {name=MU31C
l=0.5u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 5400 0 0 {name=l488 lab=pu}
C {lab_pin.sym} 620 5400 2 0 {name=l489 lab=vdd}
C {lab_pin.sym} 620 5370 2 0 {name=l490 lab=xmu31}
C {lab_pin.sym} 620 5430 2 0 {name=l491 lab=u31}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 5400 0 0 {name=MW31
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 5400 0 0 {name=l492 lab=t3_1n}
C {lab_pin.sym} 820 5400 2 0 {name=l493 lab=vdd}
C {lab_pin.sym} 820 5370 2 0 {name=l494 lab=u31}
C {lab_pin.sym} 820 5430 2 0 {name=l495 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5700 0 0 {name=MIP32
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 5700 0 0 {name=l496 lab=t3_2}
C {lab_pin.sym} 20 5700 2 0 {name=l497 lab=vdd}
C {lab_pin.sym} 20 5670 2 0 {name=l498 lab=vdd}
C {lab_pin.sym} 20 5730 2 0 {name=l499 lab=t3_2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 5700 0 0 {name=MIN32
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 5700 0 0 {name=l500 lab=t3_2}
C {lab_pin.sym} 220 5700 2 0 {name=l501 lab=vss}
C {lab_pin.sym} 220 5670 2 0 {name=l502 lab=t3_2n}
C {lab_pin.sym} 220 5730 2 0 {name=l503 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5700 0 0 {name=MU32
l=10u
w=1u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 5700 0 0 {name=l504 lab=pu}
C {lab_pin.sym} 420 5700 2 0 {name=l505 lab=vdd}
C {lab_pin.sym} 420 5670 2 0 {name=l506 lab=vdd}
C {lab_pin.sym} 420 5730 2 0 {name=l507 lab=xmu32}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5700 0 0 {name=MU32C
l=0.5u
w=1u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 5700 0 0 {name=l508 lab=pu}
C {lab_pin.sym} 620 5700 2 0 {name=l509 lab=vdd}
C {lab_pin.sym} 620 5670 2 0 {name=l510 lab=xmu32}
C {lab_pin.sym} 620 5730 2 0 {name=l511 lab=u32}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 5700 0 0 {name=MW32
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 5700 0 0 {name=l512 lab=t3_2n}
C {lab_pin.sym} 820 5700 2 0 {name=l513 lab=vdd}
C {lab_pin.sym} 820 5670 2 0 {name=l514 lab=u32}
C {lab_pin.sym} 820 5730 2 0 {name=l515 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6000 0 0 {name=MIP33
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 6000 0 0 {name=l516 lab=t3_3}
C {lab_pin.sym} 20 6000 2 0 {name=l517 lab=vdd}
C {lab_pin.sym} 20 5970 2 0 {name=l518 lab=vdd}
C {lab_pin.sym} 20 6030 2 0 {name=l519 lab=t3_3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 6000 0 0 {name=MIN33
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 6000 0 0 {name=l520 lab=t3_3}
C {lab_pin.sym} 220 6000 2 0 {name=l521 lab=vss}
C {lab_pin.sym} 220 5970 2 0 {name=l522 lab=t3_3n}
C {lab_pin.sym} 220 6030 2 0 {name=l523 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 6000 0 0 {name=MU33
l=10u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 6000 0 0 {name=l524 lab=pu}
C {lab_pin.sym} 420 6000 2 0 {name=l525 lab=vdd}
C {lab_pin.sym} 420 5970 2 0 {name=l526 lab=vdd}
C {lab_pin.sym} 420 6030 2 0 {name=l527 lab=xmu33}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 6000 0 0 {name=MU33C
l=0.5u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 6000 0 0 {name=l528 lab=pu}
C {lab_pin.sym} 620 6000 2 0 {name=l529 lab=vdd}
C {lab_pin.sym} 620 5970 2 0 {name=l530 lab=xmu33}
C {lab_pin.sym} 620 6030 2 0 {name=l531 lab=u33}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 6000 0 0 {name=MW33
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 6000 0 0 {name=l532 lab=t3_3n}
C {lab_pin.sym} 820 6000 2 0 {name=l533 lab=vdd}
C {lab_pin.sym} 820 5970 2 0 {name=l534 lab=u33}
C {lab_pin.sym} 820 6030 2 0 {name=l535 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6300 0 0 {name=MIP34
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 6300 0 0 {name=l536 lab=t3_4}
C {lab_pin.sym} 20 6300 2 0 {name=l537 lab=vdd}
C {lab_pin.sym} 20 6270 2 0 {name=l538 lab=vdd}
C {lab_pin.sym} 20 6330 2 0 {name=l539 lab=t3_4n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 6300 0 0 {name=MIN34
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 6300 0 0 {name=l540 lab=t3_4}
C {lab_pin.sym} 220 6300 2 0 {name=l541 lab=vss}
C {lab_pin.sym} 220 6270 2 0 {name=l542 lab=t3_4n}
C {lab_pin.sym} 220 6330 2 0 {name=l543 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 6300 0 0 {name=MU34
l=10u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 6300 0 0 {name=l544 lab=pu}
C {lab_pin.sym} 420 6300 2 0 {name=l545 lab=vdd}
C {lab_pin.sym} 420 6270 2 0 {name=l546 lab=vdd}
C {lab_pin.sym} 420 6330 2 0 {name=l547 lab=xmu34}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 6300 0 0 {name=MU34C
l=0.5u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 6300 0 0 {name=l548 lab=pu}
C {lab_pin.sym} 620 6300 2 0 {name=l549 lab=vdd}
C {lab_pin.sym} 620 6270 2 0 {name=l550 lab=xmu34}
C {lab_pin.sym} 620 6330 2 0 {name=l551 lab=u34}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 6300 0 0 {name=MW34
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 6300 0 0 {name=l552 lab=t3_4n}
C {lab_pin.sym} 820 6300 2 0 {name=l553 lab=vdd}
C {lab_pin.sym} 820 6270 2 0 {name=l554 lab=u34}
C {lab_pin.sym} 820 6330 2 0 {name=l555 lab=s}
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
