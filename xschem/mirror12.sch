v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:2 PMOS mirror, input MA, output MB, dummies MD at both row ends} -120 -200 0 0 0.3 0.3 {}
N 20 -30 20 -80 {lab=vdd}
N 220 -30 220 -80 {lab=vdd}
N 20 -80 220 -80 {lab=vdd}
N -20 0 -20 60 {lab=in}
N -20 60 20 60 {lab=in}
N 20 30 20 60 {lab=in}
N -20 0 -60 0 {lab=in}
N 180 0 180 60 {lab=in}
N 180 60 20 60 {lab=in}
N 220 30 220 100 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA
l=10u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MB
l=10u
w=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MD
l=10u
w=4u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 0 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 0 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} 420 -30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 420 0 2 0 {name=l4 lab=vdd}
C {lab_pin.sym} 420 30 2 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vdd}
C {iopin.sym} 20 -80 2 0 {name=p1 lab=vdd}
C {iopin.sym} -60 0 2 0 {name=p2 lab=in}
C {iopin.sym} 220 100 0 0 {name=p3 lab=out}
C {iopin.sym} -60 120 2 0 {name=p4 lab=vss}
