* cascode12 bench with the sources of xschem/tb, around a stand-in cell
.param vdd=$vdd
$models
$cell
xdut in out GND cascode12
Iin vdd inx $iin
Vin_sense inx in 0
Vout_sense hold out 0
Vhold hold GND $hold
Vdd vdd GND {vdd}
$control
.end
