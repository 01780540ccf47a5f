* squarer_a supply current and output over the input sweep
$models
$cell
xdut vdd 0 g refc ref4 out squarer_a
Vdd vdd 0 $vdd
Vg g 0 0.25
* The ideal sinks on refc and ref4 return their currents to ground, so i(Vdd) counts the branches
* of the cell alone, the two reference diodes included.
Irefc refc 0 $ic
Iref4 ref4 0 800n
Vsense out hold 0
Vhold hold 0 $hold
.control
set num_threads=1
dc Irefc $low $high 20n
let supply = -i(Vdd)
let output = i(Vsense)
let points = length(supply)
let supply_worst = vecmax(supply)
let supply_zero = supply[20]
let output_low = output[0]
let output_zero = output[20]
let output_high = output[40]
print points
print supply_worst supply_zero
print output_low output_zero output_high
.endc
.end
