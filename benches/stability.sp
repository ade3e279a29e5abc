SCRIB core stability, OUT against B with the preset on and the phases held off
.include $ROOT/spice/scrib_bias.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 {vdd}
vphi1 phi1 0 0
vphi2 phi2 0 0
vphi1b phi1b 0 {vdd}
vphi2b phi2b 0 {vdd}

* reference returned to VDD, as at the top level
iref vdd ibias 10u
rref vdd ibias 1meg
xbias ibias en vbn vdd 0 scrib_bias

vsrc src 0 dc 0.6 ac 1
rin src in 1k
cload out 0 1p
xcore in out phi1 phi1b phi2 phi2b preset en vbn vdd 0 scrib_core

.control
op
print v(out) v(xcore.b)
ac dec 40 10k 10g
let loop = db(v(out) / v(xcore.b))
meas ac reference find loop at=10k
let relative = loop - reference
meas ac peak max relative
let peaking = max(peak, 0)
echo "peaking_db = $&peaking"

* Above a few hundred MHz C1 carries A, which the preset holds at IN, straight to OUT, so the
* ratio need not fall 3 dB. We print the 1 dB bandwidth instead.
meas ac bandwidth when relative=-1 fall=1
let bandwidth_mhz = bandwidth / 1e6
echo "bandwidth_1db_mhz = $&bandwidth_mhz"
.endc
.end
