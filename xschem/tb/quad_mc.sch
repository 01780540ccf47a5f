v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop error of tlquad at 200 nA, one mismatch sample a run} -260 -260 0 0 0.3 0.3 {}
C {tlquad.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -60 0 0 {name=l1 lab=g}
C {lab_pin.sym} -100 -20 0 0 {name=l2 lab=a}
C {lab_pin.sym} -100 20 0 0 {name=l3 lab=b}
C {lab_pin.sym} -100 60 0 0 {name=l4 lab=c}
C {lab_pin.sym} 100 -60 0 1 {name=l5 lab=d1}
C {lab_pin.sym} 100 -20 0 1 {name=l6 lab=d2}
C {lab_pin.sym} 100 20 0 1 {name=l7 lab=d3}
C {lab_pin.sym} 100 60 0 1 {name=l8 lab=d4}
C {gnd.sym} 0 100 0 0 {name=l9 lab=GND}
C {code_shown.sym} -300 200 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt_mismatch"}
C {code_shown.sym} 300 -200 0 0 {name=STIMULUS only_toplevel=true
value="
* All four loop currents at 200 nA, fed from vdd, G at 0.22 V and the drains at G - 0.1 V.
Vdd vdd 0 \{vdd\}
Ia vdd a 200n
Ic vdd c 200n
Ib vdd b 400n
Vg g 0 0.22
Vd1 d1 0 0.12
Vd2 d2 0 0.12
Vd3 d3 0 0.12
Vd4 d4 0 0.12
"}
C {code_shown.sym} 300 300 0 0 {name=CONTROL only_toplevel=true
value="
.control
op
let loop_error_pct = 100 * (i(vd1) * i(vd2) / (i(vd3) * i(vd4)) - 1)
print loop_error_pct
.endc
"}
