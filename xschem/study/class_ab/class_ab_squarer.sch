v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-AB squarer of the source paper, section 3, on an up-down PMOS quad held at I1 = I2 = IB/2.} -60 -360 0 0 0.3 0.3 {}
T {M3 is diode-connected into c, so I4 - I3 is the current that the multiplier injects into c, and I3 I4 = (IB/2)^2.} -60 -330 0 0 0.3 0.3 {}
T {MFB feeds b with 4/3 IB. The PMOS MN takes from b what M2 and M3 leave and drives it out, so out carries 5/6 IB - I3.} -60 -300 0 0 0.3 0.3 {}
T {M2 drains into the diode MD, whose copy MC sinks I2/3 from e against the IB/6 of MFE. The gate of MN on e closes the loop} -60 -270 0 0 0.3 0.3 {}
T {that holds I2 at IB/2, and only the diode's own voltage sits under M2. The cascode MCC takes its gate vc from a replica of} -60 -240 0 0 0.3 0.3 {}
T {MD in the multiplier, which holds the drain of MC at the voltage of d2 even where MD leaves saturation (ff_hot).} -60 -210 0 0 0.3 0.3 {}
T {M1 and M4 sit in wells on a and c, M2 and M3 share a well on b, and MN has its own well on b.} -60 -180 0 0 0.3 0.3 {}
T {The sources a, b and c hold only loop devices and their feeds (MFA, MFB, MN, and the multiplier's injection into c).} -60 -150 0 0 0.3 0.3 {}
T {Written by xschem/generator/study_class_ab.py, which holds the sizes; edit it, not this schematic.} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MFA
l=10u
w=10u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pf}
C {lab_pin.sym} 20 0 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 2 0 {name=l4 lab=xmfa}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MFAC
l=0.5u
w=10u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=pf}
C {lab_pin.sym} 220 0 2 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -30 2 0 {name=l7 lab=xmfa}
C {lab_pin.sym} 220 30 2 0 {name=l8 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MFB
l=10u
w=10u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=pf}
C {lab_pin.sym} 420 0 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -30 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 30 2 0 {name=l12 lab=xmfb}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MFBC
l=0.5u
w=10u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=pf}
C {lab_pin.sym} 620 0 2 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 -30 2 0 {name=l15 lab=xmfb}
C {lab_pin.sym} 620 30 2 0 {name=l16 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MFE
l=10u
w=10u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=pf}
C {lab_pin.sym} 820 0 2 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -30 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 30 2 0 {name=l20 lab=xmfe}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MFEC
l=0.5u
w=10u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=pf}
C {lab_pin.sym} 1020 0 2 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 -30 2 0 {name=l23 lab=xmfe}
C {lab_pin.sym} 1020 30 2 0 {name=l24 lab=e}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1
l=4u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=g}
C {lab_pin.sym} 20 300 2 0 {name=l26 lab=a}
C {lab_pin.sym} 20 270 2 0 {name=l27 lab=a}
C {lab_pin.sym} 20 330 2 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M2
l=4u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 300 0 0 {name=l29 lab=a}
C {lab_pin.sym} 220 300 2 0 {name=l30 lab=b}
C {lab_pin.sym} 220 270 2 0 {name=l31 lab=b}
C {lab_pin.sym} 220 330 2 0 {name=l32 lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M3
l=4u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 300 0 0 {name=l33 lab=c}
C {lab_pin.sym} 420 300 2 0 {name=l34 lab=b}
C {lab_pin.sym} 420 270 2 0 {name=l35 lab=b}
C {lab_pin.sym} 420 330 2 0 {name=l36 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M4
l=4u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 300 0 0 {name=l37 lab=g}
C {lab_pin.sym} 620 300 2 0 {name=l38 lab=c}
C {lab_pin.sym} 620 270 2 0 {name=l39 lab=c}
C {lab_pin.sym} 620 330 2 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MD
l=40u
w=2u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=l41 lab=d2}
C {lab_pin.sym} 20 600 2 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 570 2 0 {name=l43 lab=d2}
C {lab_pin.sym} 20 630 2 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MC
l=40u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 600 0 0 {name=l45 lab=d2}
C {lab_pin.sym} 220 600 2 0 {name=l46 lab=vss}
C {lab_pin.sym} 220 570 2 0 {name=l47 lab=xc}
C {lab_pin.sym} 220 630 2 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MCC
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 600 0 0 {name=l49 lab=vc}
C {lab_pin.sym} 420 600 2 0 {name=l50 lab=vss}
C {lab_pin.sym} 420 570 2 0 {name=l51 lab=e}
C {lab_pin.sym} 420 630 2 0 {name=l52 lab=xc}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MN
l=4u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 600 0 0 {name=l53 lab=e}
C {lab_pin.sym} 620 600 2 0 {name=l54 lab=b}
C {lab_pin.sym} 620 570 2 0 {name=l55 lab=b}
C {lab_pin.sym} 620 630 2 0 {name=l56 lab=out}
C {iopin.sym} -200 -100 2 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -60 2 0 {name=p2 lab=vss}
C {iopin.sym} -200 -20 2 0 {name=p3 lab=g}
C {iopin.sym} -200 20 2 0 {name=p4 lab=pf}
C {iopin.sym} -200 60 2 0 {name=p5 lab=vc}
C {iopin.sym} -200 100 2 0 {name=p6 lab=c}
C {iopin.sym} -200 140 2 0 {name=p7 lab=out}
