* squarer_a output current noise at zero input
$models
$cell
xdut vdd 0 g refc ref4 out squarer_a
Vdd vdd 0 $vdd
Vg g 0 0.25
Irefc refc 0 dc $ic ac 1
Iref4 ref4 0 800n
* The output current is read as the voltage of a 1 ohm transresistance, because .noise on the node
* held by Vhold reads zero and ngspice refuses a current as the noise output.
Vsense out hold 0
Hsense sense 0 Vsense 1
Vhold hold 0 $hold
.control
set num_threads=1
noise v(sense) Irefc dec 10 10k 1meg 1
setplot noise1
let frequency_low = frequency[0]
let frequency_high = frequency[20]
let noise_low = onoise_spectrum[0]
let noise_high = onoise_spectrum[20]
print frequency_low frequency_high
print noise_low noise_high
$contributions
.endc
.end
