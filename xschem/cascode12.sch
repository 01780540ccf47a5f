v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:2 cascoded NMOS mirror drawn as two stacked diodes. Each finger is four gates in series under a cascode of four gates in series. MA and MCA are the input, MB and MCB the output, MD the dummies at both row ends.} -60 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCA1
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 0 2 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MCA2
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 60 2 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MCA3
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 120 2 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MCA4
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 180 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 180 2 0 {name=l8 lab=vss}
C {lab_pin.sym} 20 -30 2 0 {name=l9 lab=in}
C {lab_pin.sym} 20 210 2 0 {name=l10 lab=xa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MA1
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 240 0 0 {name=l11 lab=xa}
C {lab_pin.sym} 20 240 2 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MA2
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=xa}
C {lab_pin.sym} 20 300 2 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MA3
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 360 0 0 {name=l15 lab=xa}
C {lab_pin.sym} 20 360 2 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MA4
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 420 0 0 {name=l17 lab=xa}
C {lab_pin.sym} 20 420 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 450 2 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MCA5
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l20 lab=in}
C {lab_pin.sym} 220 0 2 0 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MCA6
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 60 0 0 {name=l22 lab=in}
C {lab_pin.sym} 220 60 2 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MCA7
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 120 0 0 {name=l24 lab=in}
C {lab_pin.sym} 220 120 2 0 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=MCA8
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 180 0 0 {name=l26 lab=in}
C {lab_pin.sym} 220 180 2 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 -30 2 0 {name=l28 lab=in}
C {lab_pin.sym} 220 210 2 0 {name=l29 lab=xa}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MA5
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 240 0 0 {name=l30 lab=xa}
C {lab_pin.sym} 220 240 2 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MA6
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 300 0 0 {name=l32 lab=xa}
C {lab_pin.sym} 220 300 2 0 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=MA7
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 360 0 0 {name=l34 lab=xa}
C {lab_pin.sym} 220 360 2 0 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MA8
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 420 0 0 {name=l36 lab=xa}
C {lab_pin.sym} 220 420 2 0 {name=l37 lab=vss}
C {lab_pin.sym} 220 450 2 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MCA9
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l39 lab=in}
C {lab_pin.sym} 420 0 2 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MCA10
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 60 0 0 {name=l41 lab=in}
C {lab_pin.sym} 420 60 2 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MCA11
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 120 0 0 {name=l43 lab=in}
C {lab_pin.sym} 420 120 2 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=MCA12
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 180 0 0 {name=l45 lab=in}
C {lab_pin.sym} 420 180 2 0 {name=l46 lab=vss}
C {lab_pin.sym} 420 -30 2 0 {name=l47 lab=in}
C {lab_pin.sym} 420 210 2 0 {name=l48 lab=xa}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MA9
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 240 0 0 {name=l49 lab=xa}
C {lab_pin.sym} 420 240 2 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MA10
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 300 0 0 {name=l51 lab=xa}
C {lab_pin.sym} 420 300 2 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=MA11
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 360 0 0 {name=l53 lab=xa}
C {lab_pin.sym} 420 360 2 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MA12
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 420 0 0 {name=l55 lab=xa}
C {lab_pin.sym} 420 420 2 0 {name=l56 lab=vss}
C {lab_pin.sym} 420 450 2 0 {name=l57 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MCB1
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l58 lab=in}
C {lab_pin.sym} 620 0 2 0 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MCB2
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 60 0 0 {name=l60 lab=in}
C {lab_pin.sym} 620 60 2 0 {name=l61 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MCB3
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 120 0 0 {name=l62 lab=in}
C {lab_pin.sym} 620 120 2 0 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=MCB4
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 180 0 0 {name=l64 lab=in}
C {lab_pin.sym} 620 180 2 0 {name=l65 lab=vss}
C {lab_pin.sym} 620 -30 2 0 {name=l66 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MB1
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 240 0 0 {name=l67 lab=xa}
C {lab_pin.sym} 620 240 2 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MB2
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 300 0 0 {name=l69 lab=xa}
C {lab_pin.sym} 620 300 2 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MB3
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 360 0 0 {name=l71 lab=xa}
C {lab_pin.sym} 620 360 2 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MB4
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 420 0 0 {name=l73 lab=xa}
C {lab_pin.sym} 620 420 2 0 {name=l74 lab=vss}
C {lab_pin.sym} 620 450 2 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MCB5
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l76 lab=in}
C {lab_pin.sym} 820 0 2 0 {name=l77 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MCB6
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 60 0 0 {name=l78 lab=in}
C {lab_pin.sym} 820 60 2 0 {name=l79 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MCB7
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 120 0 0 {name=l80 lab=in}
C {lab_pin.sym} 820 120 2 0 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=MCB8
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 180 0 0 {name=l82 lab=in}
C {lab_pin.sym} 820 180 2 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 -30 2 0 {name=l84 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MB5
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 240 0 0 {name=l85 lab=xa}
C {lab_pin.sym} 820 240 2 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MB6
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 300 0 0 {name=l87 lab=xa}
C {lab_pin.sym} 820 300 2 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MB7
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 360 0 0 {name=l89 lab=xa}
C {lab_pin.sym} 820 360 2 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 420 0 0 {name=MB8
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 420 0 0 {name=l91 lab=xa}
C {lab_pin.sym} 820 420 2 0 {name=l92 lab=vss}
C {lab_pin.sym} 820 450 2 0 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MCB9
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 0 0 0 {name=l94 lab=in}
C {lab_pin.sym} 1020 0 2 0 {name=l95 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MCB10
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 60 0 0 {name=l96 lab=in}
C {lab_pin.sym} 1020 60 2 0 {name=l97 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=MCB11
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 120 0 0 {name=l98 lab=in}
C {lab_pin.sym} 1020 120 2 0 {name=l99 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=MCB12
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 180 0 0 {name=l100 lab=in}
C {lab_pin.sym} 1020 180 2 0 {name=l101 lab=vss}
C {lab_pin.sym} 1020 -30 2 0 {name=l102 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MB9
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 240 0 0 {name=l103 lab=xa}
C {lab_pin.sym} 1020 240 2 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MB10
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 300 0 0 {name=l105 lab=xa}
C {lab_pin.sym} 1020 300 2 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=MB11
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 360 0 0 {name=l107 lab=xa}
C {lab_pin.sym} 1020 360 2 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=MB12
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 420 0 0 {name=l109 lab=xa}
C {lab_pin.sym} 1020 420 2 0 {name=l110 lab=vss}
C {lab_pin.sym} 1020 450 2 0 {name=l111 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MCB13
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 0 0 0 {name=l112 lab=in}
C {lab_pin.sym} 1220 0 2 0 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MCB14
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 60 0 0 {name=l114 lab=in}
C {lab_pin.sym} 1220 60 2 0 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MCB15
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 120 0 0 {name=l116 lab=in}
C {lab_pin.sym} 1220 120 2 0 {name=l117 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 180 0 0 {name=MCB16
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 180 0 0 {name=l118 lab=in}
C {lab_pin.sym} 1220 180 2 0 {name=l119 lab=vss}
C {lab_pin.sym} 1220 -30 2 0 {name=l120 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MB13
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 240 0 0 {name=l121 lab=xa}
C {lab_pin.sym} 1220 240 2 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MB14
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 300 0 0 {name=l123 lab=xa}
C {lab_pin.sym} 1220 300 2 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MB15
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 360 0 0 {name=l125 lab=xa}
C {lab_pin.sym} 1220 360 2 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=MB16
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 420 0 0 {name=l127 lab=xa}
C {lab_pin.sym} 1220 420 2 0 {name=l128 lab=vss}
C {lab_pin.sym} 1220 450 2 0 {name=l129 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MCB17
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 0 0 0 {name=l130 lab=in}
C {lab_pin.sym} 1420 0 2 0 {name=l131 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=MCB18
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 60 0 0 {name=l132 lab=in}
C {lab_pin.sym} 1420 60 2 0 {name=l133 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MCB19
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 120 0 0 {name=l134 lab=in}
C {lab_pin.sym} 1420 120 2 0 {name=l135 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 180 0 0 {name=MCB20
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 180 0 0 {name=l136 lab=in}
C {lab_pin.sym} 1420 180 2 0 {name=l137 lab=vss}
C {lab_pin.sym} 1420 -30 2 0 {name=l138 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MB17
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 240 0 0 {name=l139 lab=xa}
C {lab_pin.sym} 1420 240 2 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MB18
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 300 0 0 {name=l141 lab=xa}
C {lab_pin.sym} 1420 300 2 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=MB19
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 360 0 0 {name=l143 lab=xa}
C {lab_pin.sym} 1420 360 2 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 420 0 0 {name=MB20
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 420 0 0 {name=l145 lab=xa}
C {lab_pin.sym} 1420 420 2 0 {name=l146 lab=vss}
C {lab_pin.sym} 1420 450 2 0 {name=l147 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MCB21
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 0 0 0 {name=l148 lab=in}
C {lab_pin.sym} 1620 0 2 0 {name=l149 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=MCB22
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 60 0 0 {name=l150 lab=in}
C {lab_pin.sym} 1620 60 2 0 {name=l151 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MCB23
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 120 0 0 {name=l152 lab=in}
C {lab_pin.sym} 1620 120 2 0 {name=l153 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 180 0 0 {name=MCB24
l=10u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 180 0 0 {name=l154 lab=in}
C {lab_pin.sym} 1620 180 2 0 {name=l155 lab=vss}
C {lab_pin.sym} 1620 -30 2 0 {name=l156 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MB21
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 240 0 0 {name=l157 lab=xa}
C {lab_pin.sym} 1620 240 2 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MB22
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 300 0 0 {name=l159 lab=xa}
C {lab_pin.sym} 1620 300 2 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=MB23
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 360 0 0 {name=l161 lab=xa}
C {lab_pin.sym} 1620 360 2 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 420 0 0 {name=MB24
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 420 0 0 {name=l163 lab=xa}
C {lab_pin.sym} 1620 420 2 0 {name=l164 lab=vss}
C {lab_pin.sym} 1620 450 2 0 {name=l165 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MD1
l=10u
w=10u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 2 0 {name=l166 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1820 0 2 0 {name=l168 lab=vss}
C {lab_pin.sym} 1820 30 2 0 {name=l169 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MD2
l=10u
w=4u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 2 0 {name=l170 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 2020 0 2 0 {name=l172 lab=vss}
C {lab_pin.sym} 2020 30 2 0 {name=l173 lab=vss}
C {iopin.sym} -200 -100 2 0 {name=p1 lab=in}
C {iopin.sym} -200 -60 2 0 {name=p2 lab=out}
C {iopin.sym} -200 -20 2 0 {name=p3 lab=vss}
