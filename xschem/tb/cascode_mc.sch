v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ratio error of cascode12 with the output at VDD/2, one mismatch sample a run} -260 -260 0 0 0.3 0.3 {}
N -80 0 -160 0 {lab=in}
N -160 -60 -160 -90 {lab=inx}
N 80 0 160 0 {lab=out}
N 160 -60 160 -90 {lab=hold}
C {cascode12.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -160 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} -160 -90 0 0 {name=l8 lab=inx}
C {lab_pin.sym} 160 0 0 0 {name=l9 lab=out}
C {lab_pin.sym} 160 -90 0 0 {name=l10 lab=hold}
C {gnd.sym} 0 60 0 0 {name=l2 lab=GND}
C {ammeter.sym} -160 -30 0 0 {name=Vin_sense savecurrent=false}
C {isource.sym} -160 -120 0 0 {name=Iin value=200n}
C {lab_pin.sym} -160 -150 0 0 {name=l3 lab=vdd}
C {ammeter.sym} 160 -30 0 0 {name=Vout_sense savecurrent=false}
C {vsource.sym} 300 -60 0 0 {name=Vhold value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} 300 -90 0 0 {name=l11 lab=hold}
C {gnd.sym} 300 -30 0 0 {name=l4 lab=GND}
C {vsource.sym} -320 0 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -320 -30 0 0 {name=l5 lab=vdd}
C {gnd.sym} -320 30 0 0 {name=l6 lab=GND}
C {code_shown.sym} -300 200 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value=".param vdd=1.2
.lib cornerMOSlv.lib mos_tt_mismatch"}
C {code_shown.sym} 260 -200 0 0 {name=CONTROL only_toplevel=true
value="
.control
op
let ratio_error_pct = 100 * (i(Vout_sense) / (2 * i(Vin_sense)) - 1)
print ratio_error_pct
.endc
"}
