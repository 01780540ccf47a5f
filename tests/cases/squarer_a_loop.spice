* squarer_a loop gain, broken at the gate of MN
$models
$cell
xdut vdd 0 g refc ref4 out squarer_a
Vdd vdd 0 $vdd
Vg g 0 0.25
Irefc refc 0 $ic
Iref4 ref4 0 800n
Vsense out hold 0
Vhold hold 0 $hold
.control
set num_threads=1
ac dec 20 10 100meg
let gain = -v(xdut.d3) / v(xdut.loop_gate)
let magnitude = db(gain)
let phase = 180 / pi * cph(gain)
meas ac unity when magnitude=0 fall=1
meas ac unity_phase find phase when magnitude=0 fall=1
let loop_gain_db = magnitude[0]
let loop_phase_low = phase[0]
let loop_unity = unity
let loop_margin = 180 + unity_phase
print loop_gain_db loop_phase_low
print loop_unity loop_margin
.endc
.end
