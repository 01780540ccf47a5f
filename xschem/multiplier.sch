v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-A multiplier, Iout = 2 IB - k (I4(1) + I4(2) - I4(3)) / k, from three squarers with gate-offset trims.} -60 -360 0 0 0.3 0.3 {}
T {Each input enters its own PMOS diode (MX, MY), which MAX and MAY bias with Ia = 17/12 IB, so the diode carries Ia - Ix and its} -60 -330 0 0 0.3 0.3 {}
T {copies feed a and b of the squarers at 1/4. Squarer 3 takes both inputs, so it sees IC = 2 Ia; squarers 1 and 2 take the rest of IC} -60 -300 0 0 0.3 0.3 {}
T {from MA, the static diode. MS0 to MS0C, fed by MSR, are the reference of the sinks under d3. MG and the steady trim units set G on RG.} -60 -270 0 0 0.3 0.3 {}
T {Squarers 1 and 2 source k I4 into node d, and squarer 3's output turns on MTC/MT and leaves d through MTOC/MTO,} -60 -240 0 0 0.3 0.3 {}
T {so the stacked diode MDC/MD carries k (2 IB - Ix Iy/(2 IB)).} -60 -210 0 0 0.3 0.3 {}
T {Its copy MOC/MOU takes four times that off iout, and mirror12 adds the pedestal 2 IB.} -60 -180 0 0 0.3 0.3 {}
T {CND, CPB and CPA hold the shared bias nodes nd, pb and pa. Without them the drains on d3 and b pull these nodes with the signal} -60 -150 0 0 0.3 0.3 {}
T {and every squarer's I3 moves with it, which doubled the THD at 50 kHz and put 4 % of it at 5 kHz.} -60 -120 0 0 0.3 0.3 {}
T {Written by xschem/generator/multiplier.py, which holds the sizes; edit it, not this schematic.} -60 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIBC
l=20u
w=0.5u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 0 2 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 30 2 0 {name=l4 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MIB
l=20u
w=1u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 220 0 2 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 -30 2 0 {name=l7 lab=nb}
C {lab_pin.sym} 220 30 2 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MAXC
l=20u
w=0.5u
ng=1
m=34
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 420 0 2 0 {name=l10 lab=vss}
C {lab_pin.sym} 420 -30 2 0 {name=l11 lab=ix}
C {lab_pin.sym} 420 30 2 0 {name=l12 lab=xmax}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MAX
l=20u
w=1u
ng=1
m=34
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 620 0 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 620 -30 2 0 {name=l15 lab=xmax}
C {lab_pin.sym} 620 30 2 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MAYC
l=20u
w=0.5u
ng=1
m=34
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 820 0 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 820 -30 2 0 {name=l19 lab=iy}
C {lab_pin.sym} 820 30 2 0 {name=l20 lab=xmay}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MAY
l=20u
w=1u
ng=1
m=34
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 1020 0 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 1020 -30 2 0 {name=l23 lab=xmay}
C {lab_pin.sym} 1020 30 2 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSTC
l=20u
w=0.5u
ng=1
m=17
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 1220 0 2 0 {name=l26 lab=vss}
C {lab_pin.sym} 1220 -30 2 0 {name=l27 lab=pa}
C {lab_pin.sym} 1220 30 2 0 {name=l28 lab=xmst}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MST
l=20u
w=1u
ng=1
m=17
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 1420 0 2 0 {name=l30 lab=vss}
C {lab_pin.sym} 1420 -30 2 0 {name=l31 lab=xmst}
C {lab_pin.sym} 1420 30 2 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MBPC
l=20u
w=0.5u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 0 0 0 {name=l33 lab=ib}
C {lab_pin.sym} 1620 0 2 0 {name=l34 lab=vss}
C {lab_pin.sym} 1620 -30 2 0 {name=l35 lab=pb}
C {lab_pin.sym} 1620 30 2 0 {name=l36 lab=xmbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MBP
l=20u
w=1u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 0 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 1820 0 2 0 {name=l38 lab=vss}
C {lab_pin.sym} 1820 -30 2 0 {name=l39 lab=xmbp}
C {lab_pin.sym} 1820 30 2 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MPEC
l=20u
w=0.5u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 0 0 0 {name=l41 lab=ib}
C {lab_pin.sym} 2020 0 2 0 {name=l42 lab=vss}
C {lab_pin.sym} 2020 -30 2 0 {name=l43 lab=ped}
C {lab_pin.sym} 2020 30 2 0 {name=l44 lab=xmpe}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MPE
l=20u
w=1u
ng=1
m=24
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
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2380 0 0 0 {name=l49 lab=ib}
C {lab_pin.sym} 2420 0 2 0 {name=l50 lab=vss}
C {lab_pin.sym} 2420 -30 2 0 {name=l51 lab=pu}
C {lab_pin.sym} 2420 30 2 0 {name=l52 lab=xmdu}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MDU
l=20u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 0 0 0 {name=l53 lab=nb}
C {lab_pin.sym} 2620 0 2 0 {name=l54 lab=vss}
C {lab_pin.sym} 2620 -30 2 0 {name=l55 lab=xmdu}
C {lab_pin.sym} 2620 30 2 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MX
l=2u
w=4u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l57 lab=ix}
C {lab_pin.sym} 20 300 2 0 {name=l58 lab=vdd}
C {lab_pin.sym} 20 270 2 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 330 2 0 {name=l60 lab=ix}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MY
l=2u
w=4u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 300 0 0 {name=l61 lab=iy}
C {lab_pin.sym} 220 300 2 0 {name=l62 lab=vdd}
C {lab_pin.sym} 220 270 2 0 {name=l63 lab=vdd}
C {lab_pin.sym} 220 330 2 0 {name=l64 lab=iy}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MA
l=2u
w=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 300 0 0 {name=l65 lab=pa}
C {lab_pin.sym} 420 300 2 0 {name=l66 lab=vdd}
C {lab_pin.sym} 420 270 2 0 {name=l67 lab=vdd}
C {lab_pin.sym} 420 330 2 0 {name=l68 lab=pa}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPB
l=10u
w=10u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 300 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 620 300 2 0 {name=l70 lab=vdd}
C {lab_pin.sym} 620 270 2 0 {name=l71 lab=vdd}
C {lab_pin.sym} 620 330 2 0 {name=l72 lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MSR
l=10u
w=10u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 300 0 0 {name=l73 lab=pb}
C {lab_pin.sym} 820 300 2 0 {name=l74 lab=vdd}
C {lab_pin.sym} 820 270 2 0 {name=l75 lab=vdd}
C {lab_pin.sym} 820 330 2 0 {name=l76 lab=nd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MG
l=10u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 300 0 0 {name=l77 lab=pb}
C {lab_pin.sym} 1020 300 2 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1020 270 2 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1020 330 2 0 {name=l80 lab=g}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RG
w=0.5e-6
l=110e-6
model=rppd
body=vss
spiceprefix=X
b=41
m=1
}
C {lab_pin.sym} 1200 270 2 0 {name=l81 lab=g}
C {lab_pin.sym} 1200 330 2 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MS0
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 450 0 0 {name=l83 lab=nd}
C {lab_pin.sym} 20 450 2 0 {name=l84 lab=vss}
C {lab_pin.sym} 20 420 2 0 {name=l85 lab=nd}
C {lab_pin.sym} 20 480 2 0 {name=l86 lab=s0a}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MS0A
l=10u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 450 0 0 {name=l87 lab=nd}
C {lab_pin.sym} 220 450 2 0 {name=l88 lab=vss}
C {lab_pin.sym} 220 420 2 0 {name=l89 lab=s0a}
C {lab_pin.sym} 220 480 2 0 {name=l90 lab=s0b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MS0B
l=10u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 450 0 0 {name=l91 lab=nd}
C {lab_pin.sym} 420 450 2 0 {name=l92 lab=vss}
C {lab_pin.sym} 420 420 2 0 {name=l93 lab=s0b}
C {lab_pin.sym} 420 480 2 0 {name=l94 lab=s0c}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MS0C
l=10u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 450 0 0 {name=l95 lab=nd}
C {lab_pin.sym} 620 450 2 0 {name=l96 lab=vss}
C {lab_pin.sym} 620 420 2 0 {name=l97 lab=s0c}
C {lab_pin.sym} 620 480 2 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 450 0 0 {name=CND
model=cap_cmim
w=58.0e-6
l=58.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 420 2 0 {name=l99 lab=nd}
C {lab_pin.sym} 800 480 2 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 450 0 0 {name=CPB
model=cap_cmim
w=58.0e-6
l=58.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 420 2 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1000 480 2 0 {name=l102 lab=pb}
C {sg13g2_pr/cap_cmim.sym} 1200 450 0 0 {name=CPA
model=cap_cmim
w=58.0e-6
l=58.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 420 2 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1200 480 2 0 {name=l104 lab=pa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MDP
l=10u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l105 lab=pu}
C {lab_pin.sym} 20 600 2 0 {name=l106 lab=vdd}
C {lab_pin.sym} 20 570 2 0 {name=l107 lab=vdd}
C {lab_pin.sym} 20 630 2 0 {name=l108 lab=pu}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MDN
l=10u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 600 0 0 {name=l109 lab=pu}
C {lab_pin.sym} 220 600 2 0 {name=l110 lab=vdd}
C {lab_pin.sym} 220 570 2 0 {name=l111 lab=vdd}
C {lab_pin.sym} 220 630 2 0 {name=l112 lab=nuc}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MDDC
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 600 0 0 {name=l113 lab=nuc}
C {lab_pin.sym} 420 600 2 0 {name=l114 lab=vss}
C {lab_pin.sym} 420 570 2 0 {name=l115 lab=nuc}
C {lab_pin.sym} 420 630 2 0 {name=l116 lab=nu}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MDD
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 600 0 0 {name=l117 lab=nu}
C {lab_pin.sym} 620 600 2 0 {name=l118 lab=vss}
C {lab_pin.sym} 620 570 2 0 {name=l119 lab=nu}
C {lab_pin.sym} 620 630 2 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MDC
l=2u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 900 0 0 {name=l121 lab=d}
C {lab_pin.sym} 20 900 2 0 {name=l122 lab=vss}
C {lab_pin.sym} 20 870 2 0 {name=l123 lab=d}
C {lab_pin.sym} 20 930 2 0 {name=l124 lab=xd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MD
l=6u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 900 0 0 {name=l125 lab=xd}
C {lab_pin.sym} 220 900 2 0 {name=l126 lab=vss}
C {lab_pin.sym} 220 870 2 0 {name=l127 lab=xd}
C {lab_pin.sym} 220 930 2 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MOC
l=2u
w=2u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 900 0 0 {name=l129 lab=d}
C {lab_pin.sym} 420 900 2 0 {name=l130 lab=vss}
C {lab_pin.sym} 420 870 2 0 {name=l131 lab=iout}
C {lab_pin.sym} 420 930 2 0 {name=l132 lab=xo}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MOU
l=6u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 900 0 0 {name=l133 lab=xd}
C {lab_pin.sym} 620 900 2 0 {name=l134 lab=vss}
C {lab_pin.sym} 620 870 2 0 {name=l135 lab=xo}
C {lab_pin.sym} 620 930 2 0 {name=l136 lab=vss}
C {mirror12.sym} 800 900 0 0 {name=XPED}
C {lab_pin.sym} 800 840 2 0 {name=l137 lab=vdd}
C {lab_pin.sym} 720 900 0 0 {name=l138 lab=ped}
C {lab_pin.sym} 880 900 2 0 {name=l139 lab=iout}
C {lab_pin.sym} 800 960 2 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MTC
l=1u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1100 0 0 {name=l141 lab=n3}
C {lab_pin.sym} 20 1100 2 0 {name=l142 lab=vss}
C {lab_pin.sym} 20 1070 2 0 {name=l143 lab=n3}
C {lab_pin.sym} 20 1130 2 0 {name=l144 lab=xt}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MT
l=3u
w=0.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 1100 0 0 {name=l145 lab=xt}
C {lab_pin.sym} 220 1100 2 0 {name=l146 lab=vss}
C {lab_pin.sym} 220 1070 2 0 {name=l147 lab=xt}
C {lab_pin.sym} 220 1130 2 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MTOC
l=1u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1100 0 0 {name=l149 lab=n3}
C {lab_pin.sym} 420 1100 2 0 {name=l150 lab=vss}
C {lab_pin.sym} 420 1070 2 0 {name=l151 lab=d}
C {lab_pin.sym} 420 1130 2 0 {name=l152 lab=xto}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MTO
l=3u
w=0.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1100 0 0 {name=l153 lab=xt}
C {lab_pin.sym} 620 1100 2 0 {name=l154 lab=vss}
C {lab_pin.sym} 620 1070 2 0 {name=l155 lab=xto}
C {lab_pin.sym} 620 1130 2 0 {name=l156 lab=vss}
C {squarer.sym} 0 1400 0 0 {name=XS1}
C {lab_pin.sym} 0 1200 2 0 {name=l157 lab=vdd}
C {lab_pin.sym} 0 1600 2 0 {name=l158 lab=vss}
C {lab_pin.sym} -140 1260 0 0 {name=l159 lab=g}
C {lab_pin.sym} -140 1300 0 0 {name=l160 lab=ix}
C {lab_pin.sym} -140 1340 0 0 {name=l161 lab=pa}
C {lab_pin.sym} -140 1380 0 0 {name=l162 lab=pb}
C {lab_pin.sym} -140 1420 0 0 {name=l163 lab=nd}
C {lab_pin.sym} -140 1460 0 0 {name=l164 lab=d}
C {lab_pin.sym} 140 1280 2 0 {name=l165 lab=t1_0}
C {lab_pin.sym} 140 1310 2 0 {name=l166 lab=t1_1}
C {lab_pin.sym} 140 1340 2 0 {name=l167 lab=t1_2}
C {lab_pin.sym} 140 1370 2 0 {name=l168 lab=t1_3}
C {lab_pin.sym} 140 1400 2 0 {name=l169 lab=t1_4}
C {lab_pin.sym} 140 1460 2 0 {name=l170 lab=pu}
C {lab_pin.sym} 140 1490 2 0 {name=l171 lab=nu}
C {lab_pin.sym} 140 1520 2 0 {name=l172 lab=nuc}
C {squarer.sym} 400 1400 0 0 {name=XS2}
C {lab_pin.sym} 400 1200 2 0 {name=l173 lab=vdd}
C {lab_pin.sym} 400 1600 2 0 {name=l174 lab=vss}
C {lab_pin.sym} 260 1260 0 0 {name=l175 lab=g}
C {lab_pin.sym} 260 1300 0 0 {name=l176 lab=iy}
C {lab_pin.sym} 260 1340 0 0 {name=l177 lab=pa}
C {lab_pin.sym} 260 1380 0 0 {name=l178 lab=pb}
C {lab_pin.sym} 260 1420 0 0 {name=l179 lab=nd}
C {lab_pin.sym} 260 1460 0 0 {name=l180 lab=d}
C {lab_pin.sym} 540 1280 2 0 {name=l181 lab=t2_0}
C {lab_pin.sym} 540 1310 2 0 {name=l182 lab=t2_1}
C {lab_pin.sym} 540 1340 2 0 {name=l183 lab=t2_2}
C {lab_pin.sym} 540 1370 2 0 {name=l184 lab=t2_3}
C {lab_pin.sym} 540 1400 2 0 {name=l185 lab=t2_4}
C {lab_pin.sym} 540 1460 2 0 {name=l186 lab=pu}
C {lab_pin.sym} 540 1490 2 0 {name=l187 lab=nu}
C {lab_pin.sym} 540 1520 2 0 {name=l188 lab=nuc}
C {squarer.sym} 800 1400 0 0 {name=XS3}
C {lab_pin.sym} 800 1200 2 0 {name=l189 lab=vdd}
C {lab_pin.sym} 800 1600 2 0 {name=l190 lab=vss}
C {lab_pin.sym} 660 1260 0 0 {name=l191 lab=g}
C {lab_pin.sym} 660 1300 0 0 {name=l192 lab=ix}
C {lab_pin.sym} 660 1340 0 0 {name=l193 lab=iy}
C {lab_pin.sym} 660 1380 0 0 {name=l194 lab=pb}
C {lab_pin.sym} 660 1420 0 0 {name=l195 lab=nd}
C {lab_pin.sym} 660 1460 0 0 {name=l196 lab=n3}
C {lab_pin.sym} 940 1280 2 0 {name=l197 lab=t3_0}
C {lab_pin.sym} 940 1310 2 0 {name=l198 lab=t3_1}
C {lab_pin.sym} 940 1340 2 0 {name=l199 lab=t3_2}
C {lab_pin.sym} 940 1370 2 0 {name=l200 lab=t3_3}
C {lab_pin.sym} 940 1400 2 0 {name=l201 lab=t3_4}
C {lab_pin.sym} 940 1460 2 0 {name=l202 lab=pu}
C {lab_pin.sym} 940 1490 2 0 {name=l203 lab=nu}
C {lab_pin.sym} 940 1520 2 0 {name=l204 lab=nuc}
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
