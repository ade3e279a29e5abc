scrib_core preset switch bench

* The core with its preset on and its phases held off. A and B are driven through their inner
* nets, so each source sees the preset path to IN in parallel with the off switches only.
vdd vdd 0 {vdd}
vin in 0 0.6
vpreset preset 0 {vdd}
vphi phi 0 0
vphib phib 0 {vdd}
xcore in out phi phib phi phib preset 0 0 vdd 0 scrib_core
.include $ROOT/spice/scrib_core.spice

va xcore.a 0 0.6
vb xcore.b 0 0.6

* R1, R2 and the switches' inner nodes float between off devices
.option rshunt=1e12

* resistance at 0.6 V from a 10 mV step of each node
.control
dc va 0.595 0.605 0.01
let r_a_kohm = 0.01 / (i(va)[0] - i(va)[1]) / 1000
echo "r_a_kohm = $&r_a_kohm"
dc vb 0.595 0.605 0.01
let r_b_kohm = 0.01 / (i(vb)[0] - i(vb)[1]) / 1000
echo "r_b_kohm = $&r_b_kohm"
.endc
.end
