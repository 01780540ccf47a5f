v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Up-down PMOS translinear quad. M1 and M4 have their gates on g, M2 and M3 share the source b. Each device sits in a well tied to its own source. MDA, MDB and MDC are the dummies of each well.} -60 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=1.8u
w=10u
ng=1
m=24
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=g}
C {lab_pin.sym} 20 0 2 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=a}
C {lab_pin.sym} 20 30 2 0 {name=l4 lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2
l=1.8u
w=10u
ng=1
m=24
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 220 0 2 0 {name=l6 lab=b}
C {lab_pin.sym} 220 -30 2 0 {name=l7 lab=b}
C {lab_pin.sym} 220 30 2 0 {name=l8 lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3
l=1.8u
w=10u
ng=1
m=24
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=c}
C {lab_pin.sym} 420 0 2 0 {name=l10 lab=b}
C {lab_pin.sym} 420 -30 2 0 {name=l11 lab=b}
C {lab_pin.sym} 420 30 2 0 {name=l12 lab=d3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4
l=1.8u
w=10u
ng=1
m=24
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=g}
C {lab_pin.sym} 620 0 2 0 {name=l14 lab=c}
C {lab_pin.sym} 620 -30 2 0 {name=l15 lab=c}
C {lab_pin.sym} 620 30 2 0 {name=l16 lab=d4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MDA
l=1.8u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=a}
C {lab_pin.sym} 820 0 2 0 {name=l18 lab=a}
C {lab_pin.sym} 820 -30 2 0 {name=l19 lab=a}
C {lab_pin.sym} 820 30 2 0 {name=l20 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MDB
l=1.8u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=b}
C {lab_pin.sym} 1020 0 2 0 {name=l22 lab=b}
C {lab_pin.sym} 1020 -30 2 0 {name=l23 lab=b}
C {lab_pin.sym} 1020 30 2 0 {name=l24 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MDC
l=1.8u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=c}
C {lab_pin.sym} 1220 0 2 0 {name=l26 lab=c}
C {lab_pin.sym} 1220 -30 2 0 {name=l27 lab=c}
C {lab_pin.sym} 1220 30 2 0 {name=l28 lab=c}
C {iopin.sym} -200 -100 2 0 {name=p1 lab=g}
C {iopin.sym} -200 -60 2 0 {name=p2 lab=a}
C {iopin.sym} -200 -20 2 0 {name=p3 lab=b}
C {iopin.sym} -200 20 2 0 {name=p4 lab=c}
C {iopin.sym} -200 60 2 0 {name=p5 lab=d1}
C {iopin.sym} -200 100 2 0 {name=p6 lab=d2}
C {iopin.sym} -200 140 2 0 {name=p7 lab=d3}
C {iopin.sym} -200 180 2 0 {name=p8 lab=d4}
C {iopin.sym} -200 220 2 0 {name=p9 lab=vss}
