v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transfer of the multiplier on one mismatch sample, trim codes found at 27 C and 1.2 V and held} -760 -400 0 0 0.3 0.3 {}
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
C {isource.sym} -400 -120 2 0 {name=Ix value=0}
C {gnd.sym} -400 -90 0 0 {name=l29 lab=GND}
C {ammeter.sym} -280 -200 2 0 {name=Vy_sense savecurrent=false}
C {lab_pin.sym} -280 -230 0 0 {name=l30 lab=iy}
C {isource.sym} -280 -120 2 0 {name=Iy value=0}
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
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch"}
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
C {code_shown.sym} 1100 -480 0 0 {name=SEARCH only_toplevel=true
format="tcleval( @value )"
value="
.control
set num_threads=1
[read_data_nonewline [file normalize tb/trim_search.ctl]]
.endc
"}
C {code_shown.sym} 1100 -400 0 0 {name=CONTROL only_toplevel=true
value="
.control

* UNTRIMMED
let untrimmed = vector(3) * 0 + 16
let setting = untrimmed[0]
alter Vcode1 dc = $&setting
let setting = untrimmed[1]
alter Vcode2 dc = $&setting
let setting = untrimmed[2]
alter Vcode3 dc = $&setting
dc Ix -200n 200n 20n Iy -200n 200n 20n
set last = $curplot
setplot $results
let output = 0
let input_x = 0
let input_y = 0
let bias = 0
let drawn = 0
let output = \{$last\}.i(vout_sense)
let input_x = \{$last\}.i(vx_sense)
let input_y = \{$last\}.i(vy_sense)
let bias = \{$last\}.i(vb_sense)
let drawn = -\{$last\}.i(vdd)
let complete = (length(output) eq 441) and (length(input_x) eq 441) and (length(input_y) eq 441) and (length(bias) eq 441) and (length(drawn) eq 441)
let ideal = input_x * input_y / (2 * bias)
let span = vecmax(output) - vecmin(output)
let nonlinearity_untrimmed_pct = 1e6
if complete and (span gt 0)
  let nonlinearity_untrimmed_pct = 100 * vecmax(abs(output - ideal)) / span
end

* TRIMMED

let setting = best[0]
alter Vcode1 dc = $&setting
let setting = best[1]
alter Vcode2 dc = $&setting
let setting = best[2]
alter Vcode3 dc = $&setting
dc Ix -200n 200n 20n Iy -200n 200n 20n
set last = $curplot
setplot $results
let output = 0
let input_x = 0
let input_y = 0
let bias = 0
let drawn = 0
let output = \{$last\}.i(vout_sense)
let input_x = \{$last\}.i(vx_sense)
let input_y = \{$last\}.i(vy_sense)
let bias = \{$last\}.i(vb_sense)
let drawn = -\{$last\}.i(vdd)
let complete = (length(output) eq 441) and (length(input_x) eq 441) and (length(input_y) eq 441) and (length(bias) eq 441) and (length(drawn) eq 441)
let ideal = input_x * input_y / (2 * bias)
let span = vecmax(output) - vecmin(output)
let nonlinearity_pct = 1e6
if complete and (span gt 0)
  let nonlinearity_pct = 100 * vecmax(abs(output - ideal)) / span
end
let supply_current_ua = 1e6 * vecmax(drawn)
if not (valid and complete)
  let nonlinearity_pct = 1e6
  let supply_current_ua = 1e6
end

let trim_code1 = best[0]
let trim_code2 = best[1]
let trim_code3 = best[2]
print trim_code1
print trim_code2
print trim_code3
print saturated
print nonlinearity_untrimmed_pct
print nonlinearity_pct
print supply_current_ua
.endc
"}
