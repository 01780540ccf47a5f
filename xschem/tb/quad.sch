v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Law error of tlquad over loop currents from 25 nA to 1.2 uA} -260 -260 0 0 0.3 0.3 {}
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
.lib cornerMOSlv.lib mos_tt"}
C {code_shown.sym} 300 -200 0 0 {name=STIMULUS only_toplevel=true
value="
* Each point of the sweep index k is a bias condition and three loop currents, I1, I2 and I3, each
* one of nine levels: 25 nA, then 34 nA to 1.2 uA in equal ratios. I4 = I1*I2/I3 is forced into C
* and I2 + I3 into B, each fed from vdd, so the loop itself splits the current of B.
.func level(n) \{n < 0.5 ? 0.025 : 0.034 * exp(log(1.2 / 0.034) * (n - 1) / 7)\}
Vk k 0 0
Bi1 i1 0 V = level(floor(v(k) / 81) - 9 * floor(v(k) / 729))
Bi2 i2 0 V = level(floor(v(k) / 9) - 9 * floor(v(k) / 81))
Bi3 i3 0 V = level(v(k) - 9 * floor(v(k) / 9))
Bi4 i4 0 V = v(i1) * v(i2) / v(i3)
Vdd vdd 0 \{vdd\}
Ba vdd a I = 1e-6 * v(i1)
Bc vdd c I = 1e-6 * v(i4)
Bb vdd b I = 1e-6 * (v(i2) + v(i3))

* BIAS CONDITIONS
* G at both ends of its generated range, 0.20 V and 0.25 V. The drains sit either on vss or at
* G - 0.1 V, the highest that the squarer's sinks leave them.
Bgate gn 0 V = floor(v(k) / 1458) < 0.5 ? 0.2 : 0.25
Bdrain dn 0 V = (floor(v(k) / 729) - 2 * floor(v(k) / 1458)) * (v(gn) - 0.1)
Eg g 0 gn 0 1
Ed1 e1 0 dn 0 1
Ed2 e2 0 dn 0 1
Ed3 e3 0 dn 0 1
Ed4 e4 0 dn 0 1
Vd1 d1 e1 0
Vd2 d2 e2 0
Vd3 d3 e3 0
Vd4 d4 e4 0
"}
C {code_shown.sym} 300 300 0 0 {name=CONTROL only_toplevel=true
value="
.control
dc Vk 0 2915 1
let wide = v(i1) ge 0.0249 & v(i2) ge 0.0249 & v(i3) ge 0.0249 & v(i4) ge 0.0249 & v(i4) le 1.2001
let narrow = v(i1) ge 0.0339 & v(i2) ge 0.0339 & v(i3) ge 0.0339 & v(i4) ge 0.0339 & v(i4) le 1.2001
let points = mean(wide) * length(wide)
let error = 100 * abs(i(vd1) * i(vd2) / (i(vd3) * i(vd4)) - 1)
* A sweep that lost points must not pass, so a short count adds 1000 %.
let law_error_pct = vecmax(error * wide) + 1000 * (abs(points - 1844) gt 0.5)
let squarer_law_error_pct = vecmax(error * narrow) + 1000 * (abs(points - 1844) gt 0.5)
let node_a_max_v = vecmax(v(a) * wide)
let node_b_max_v = vecmax(v(b) * wide)
let node_c_max_v = vecmax(v(c) * wide)
let feed_headroom_min_v = vecmin((v(vdd) - v(b)) * wide + 10 * (1 - wide))
let sg1 = v(a) - v(g)
let sg4 = v(c) - v(g)
let sd1 = v(a) - v(d1)
let sd4 = v(c) - v(d4)
let source_gate_min_v = vecmin(((sg1 lt sg4) * sg1 + (sg1 ge sg4) * sg4) * wide + 10 * (1 - wide))
let source_drain_min_v = vecmin(((sd1 lt sd4) * sd1 + (sd1 ge sd4) * sd4) * wide + 10 * (1 - wide))
print points
print law_error_pct
print squarer_law_error_pct
print node_a_max_v node_b_max_v node_c_max_v feed_headroom_min_v
print source_gate_min_v source_drain_min_v
.endc
"}
