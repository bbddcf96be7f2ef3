* sense_trip: DC trip of the read sense inverter as a fraction of VDD
.csparam vdd_c = {vdd}
vdd vdd 0 dc {vdd}
vrbl rbl 0 dc 0
vsae sae 0 dc 0
xsense rbl sae so dout vdd 0 jerram_sense

.save v(so) v(rbl)

.control
set num_threads=1
let vstop = vdd_c
dc vrbl 0 $&vstop 1m
let half = vdd_c / 2
meas dc v_trip find v(rbl) when v(so)=$&half cross=1
let trip_frac = v_trip / vdd_c
echo "trip_frac = $&trip_frac"
.endc
.end
