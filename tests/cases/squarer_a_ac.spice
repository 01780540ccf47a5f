* squarer_a in the two paths of Ix with Iy = +200 nA: squarer 3 at u = +200 nA, squarer 1 at u = 0
$models
$cell
xthree vdd 0 g refc3 ref43 out3 squarer_a
xone vdd 0 g refc1 ref41 out1 squarer_a
Vdd vdd 0 $vdd
Vg g 0 0.25
* Both inputs carry the same unit AC current, as Ix reaches both squarers.
Irefc3 refc3 0 dc $ic3 ac 1
Irefc1 refc1 0 dc $ic1 ac 1
Iref43 ref43 0 800n
Iref41 ref41 0 800n
Vsense3 out3 hold3 0
Vsense1 out1 hold1 0
Vhold3 hold3 0 $hold
Vhold1 hold1 0 $hold
.control
set num_threads=1
ac dec 20 1k 100meg
let path = mag(i(Vsense3) - i(Vsense1))
let three = mag(i(Vsense3))
let one = mag(i(Vsense1))

* HALF-POWER POINTS
let path_level = path * 0 + path[0] / sqrt(2)
let three_level = three * 0 + three[0] / sqrt(2)
let one_level = one * 0 + one[0] / sqrt(2)
meas ac path_corner when path=path_level fall=1
meas ac three_corner when three=three_level fall=1
meas ac one_corner when one=one_level fall=1

let path_low = path[0]
let path_f3db = path_corner
let path_peaking_db = db(vecmax(path) / path[0])
let three_low = three[0]
let three_f3db = three_corner
let one_low = one[0]
let one_f3db = one_corner
print path_low path_f3db path_peaking_db
print three_low three_f3db
print one_low one_f3db
.endc
.end
