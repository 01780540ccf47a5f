v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AC response of the multiplier into each input with the other at +200 nA and -200 nA, trim codes found at 27 C and 1.2 V and held} -760 -400 0 0 0.3 0.3 {}
N -520 -170 -520 -150 {}
N -400 -170 -400 -150 {}
N -280 -170 -280 -150 {}
N 400 -170 400 -150 {}
C {multiplier.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -240 0 0 {name=l1 lab=vdd}
C {gnd.sym} 0 240 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -160 -180 0 0 {name=l3 lab=ib}
C {lab_pin.sym} -160 -140 0 0 {name=l4 lab=ix}
C {lab_pin.sym} -160 -100 0 0 {name=l5 lab=iy}
C {lab_pin.sym} 160 -180 0 1 {name=l6 lab=iout}
C {lab_pin.sym} 160 -60 0 1 {name=l7 lab=t1_0}
C {lab_pin.sym} 160 -42 0 1 {name=l8 lab=t1_1}
C {lab_pin.sym} 160 -24 0 1 {name=l9 lab=t1_2}
C {lab_pin.sym} 160 -6 0 1 {name=l10 lab=t1_3}
C {lab_pin.sym} 160 12 0 1 {name=l11 lab=t1_4}
C {lab_pin.sym} 160 30 0 1 {name=l12 lab=t2_0}
C {lab_pin.sym} 160 48 0 1 {name=l13 lab=t2_1}
C {lab_pin.sym} 160 66 0 1 {name=l14 lab=t2_2}
C {lab_pin.sym} 160 84 0 1 {name=l15 lab=t2_3}
C {lab_pin.sym} 160 102 0 1 {name=l16 lab=t2_4}
C {lab_pin.sym} 160 120 0 1 {name=l17 lab=t3_0}
C {lab_pin.sym} 160 138 0 1 {name=l18 lab=t3_1}
C {lab_pin.sym} 160 156 0 1 {name=l19 lab=t3_2}
C {lab_pin.sym} 160 174 0 1 {name=l20 lab=t3_3}
C {lab_pin.sym} 160 192 0 1 {name=l21 lab=t3_4}
C {vsource.sym} -760 -160 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -760 -190 0 0 {name=l22 lab=vdd}
C {gnd.sym} -760 -130 0 0 {name=l23 lab=GND}
C {vsource.sym} -640 -160 0 0 {name=Vbias value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -640 -190 0 0 {name=l24 lab=bias}
C {gnd.sym} -640 -130 0 0 {name=l25 lab=GND}
C {isource.sym} -520 -200 0 0 {name=Ib value=\{ib\}}
C {lab_pin.sym} -520 -230 0 0 {name=l26 lab=bias}
C {ammeter.sym} -520 -120 0 0 {name=Vb_sense savecurrent=false}
C {lab_pin.sym} -520 -90 0 0 {name=l27 lab=ib}
C {ammeter.sym} -400 -200 2 0 {name=Vx_sense savecurrent=false}
C {lab_pin.sym} -400 -230 0 0 {name=l28 lab=ix}
C {isource.sym} -400 -120 2 0 {name=Ix value="dc 0 ac 0"}
C {gnd.sym} -400 -90 0 0 {name=l29 lab=GND}
C {ammeter.sym} -280 -200 2 0 {name=Vy_sense savecurrent=false}
C {lab_pin.sym} -280 -230 0 0 {name=l30 lab=iy}
C {isource.sym} -280 -120 2 0 {name=Iy value="dc 0 ac 0"}
C {gnd.sym} -280 -90 0 0 {name=l31 lab=GND}
C {ammeter.sym} 400 -200 0 0 {name=Vout_sense savecurrent=false}
C {lab_pin.sym} 400 -230 0 0 {name=l32 lab=iout}
C {vcvs.sym} 400 -120 0 0 {name=Ehold value=0.5}
C {gnd.sym} 400 -90 0 0 {name=l33 lab=GND}
C {lab_pin.sym} 360 -140 0 0 {name=l34 lab=vdd}
C {gnd.sym} 360 -100 0 0 {name=l35 lab=GND}
C {code_shown.sym} -760 300 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.param vdd=1.2
.param ib=200n
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ"}
C {code_shown.sym} 560 -260 0 0 {name=TRIM only_toplevel=true
value="
* The search alters code1 to code3, and each bit follows vdd.
.func bit(code, weight) \{floor((code + 0.5) / weight) - 2 * floor((code + 0.5) / (2 * weight))\}
Vcode1 code1 0 16
Vcode2 code2 0 16
Vcode3 code3 0 16
Bt1_0 t1_0 0 V = v(vdd) * bit(v(code1), 1)
Bt1_1 t1_1 0 V = v(vdd) * bit(v(code1), 2)
Bt1_2 t1_2 0 V = v(vdd) * bit(v(code1), 4)
Bt1_3 t1_3 0 V = v(vdd) * bit(v(code1), 8)
Bt1_4 t1_4 0 V = v(vdd) * bit(v(code1), 16)
Bt2_0 t2_0 0 V = v(vdd) * bit(v(code2), 1)
Bt2_1 t2_1 0 V = v(vdd) * bit(v(code2), 2)
Bt2_2 t2_2 0 V = v(vdd) * bit(v(code2), 4)
Bt2_3 t2_3 0 V = v(vdd) * bit(v(code2), 8)
Bt2_4 t2_4 0 V = v(vdd) * bit(v(code2), 16)
Bt3_0 t3_0 0 V = v(vdd) * bit(v(code3), 1)
Bt3_1 t3_1 0 V = v(vdd) * bit(v(code3), 2)
Bt3_2 t3_2 0 V = v(vdd) * bit(v(code3), 4)
Bt3_3 t3_3 0 V = v(vdd) * bit(v(code3), 8)
Bt3_4 t3_4 0 V = v(vdd) * bit(v(code3), 16)

* The corner's temperature, read before the search changes it
Btemperature temperature 0 V = temper
"}
C {capa.sym} -900 -160 0 0 {name=Cx value=50f}
C {lab_pin.sym} -900 -190 0 0 {name=l40 lab=ix}
C {gnd.sym} -900 -130 0 0 {name=l41 lab=GND}
C {capa.sym} -980 -160 0 0 {name=Cy value=50f}
C {lab_pin.sym} -980 -190 0 0 {name=l42 lab=iy}
C {gnd.sym} -980 -130 0 0 {name=l43 lab=GND}
C {code_shown.sym} 1100 -400 0 0 {name=CONTROL only_toplevel=true
format="tcleval( @value )"
value="
.control
set num_threads=1
[read_data_nonewline [file normalize tb/trim_search.ctl]]

* CASES
compose case_driven values 0 0 1 1
compose case_other values 200e-9 (-200e-9) 200e-9 (-200e-9)
[read_data_nonewline [file normalize tb/response.ctl]]
.endc
"}
