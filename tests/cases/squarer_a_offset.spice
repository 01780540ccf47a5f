* squarer_a output at zero input on one mismatch sample
$models
.option seed=$seed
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
op
let output_zero = i(Vsense)
print output_zero
.endc
.end
