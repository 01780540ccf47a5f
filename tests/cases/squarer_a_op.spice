* squarer_a operating point at one input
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
save all $saves
op
let node_a = v(xdut.a)
let node_b = v(xdut.b)
let node_c = v(xdut.c)
let node_d3 = v(xdut.d3)
let node_nd = v(xdut.nd)
let node_p = v(xdut.p)
let output = i(Vsense)
print node_a node_b node_c node_d3 node_nd node_p output
$prints
.endc
.end
