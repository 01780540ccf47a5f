* one device at one corner and length over every drain current density
.lib $models/cornerMOSlv.lib mos_$process
.temp $temp
Vsupply s 0 $supply
Vg $gate dc 0 ac 1
Vd $drain $drain_voltage
Hsense sense 0 Vd 1
XM d g s s $model w=${width}u l=${length}u ng=1 m=1
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
$steps
.endc
.end
