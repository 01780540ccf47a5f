* mirror12 bench with the sources of xschem/tb, around a stand-in cell
.param vdd=$vdd
$models
$cell
xdut vdd in out GND mirror12
Vin_sense in inx 0
Iin inx GND $iin
Vout_sense out hold 0
Vhold hold GND $hold
Vdd vdd GND {vdd}
$control
.end
