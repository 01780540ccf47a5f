v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:2 PMOS mirror. Each unit is three gates in series. MA is the input, MB1 and MB2 the output, MD the dummies at both row ends.} -60 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA1
l=8.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 0 2 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MA2
l=8.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 60 2 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MA3
l=8.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 120 2 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -30 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 150 2 0 {name=l8 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MB1
l=8.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=in}
C {lab_pin.sym} 220 0 2 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MB2
l=8.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 60 0 0 {name=l11 lab=in}
C {lab_pin.sym} 220 60 2 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MB3
l=8.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 120 0 0 {name=l13 lab=in}
C {lab_pin.sym} 220 120 2 0 {name=l14 lab=vdd}
C {lab_pin.sym} 220 -30 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 150 2 0 {name=l16 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MB4
l=8.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=in}
C {lab_pin.sym} 420 0 2 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 60 0 0 {name=MB5
l=8.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 60 0 0 {name=l19 lab=in}
C {lab_pin.sym} 420 60 2 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MB6
l=8.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 120 0 0 {name=l21 lab=in}
C {lab_pin.sym} 420 120 2 0 {name=l22 lab=vdd}
C {lab_pin.sym} 420 -30 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 150 2 0 {name=l24 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MD
l=8.3u
w=6u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 620 0 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 30 2 0 {name=l28 lab=vdd}
C {iopin.sym} -200 -100 2 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -60 2 0 {name=p2 lab=in}
C {iopin.sym} -200 -20 2 0 {name=p3 lab=out}
C {iopin.sym} -200 20 2 0 {name=p4 lab=vss}
