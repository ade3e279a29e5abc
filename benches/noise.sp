SCRIB output noise estimate from .noise of the amplifier and kT/C of the branches
.include $ROOT/spice/scrib_amp.spice
vdd vdd 0 {vdd}
iref vdd ibias 10u
rref vdd ibias 1meg
vbias_en bias_en 0 {vdd}
xbias ibias bias_en vbn vdd 0 scrib_bias

* node B held by CB, biased through a resistor far above its impedance in band
vin source 0 dc 0.6 ac 1
rb source b 1g noisy=0
cb b 0 952f
xamp b out bias_en vbn vdd 0 scrib_amp
cl out 0 1p
c1 out a 2.2p
ca a 0 0.35p
ra a 0 1g noisy=0

.control
option klu=0
* OUT is sampled, so each sample carries the amplifier's noise over its whole band, folded. Into
* its load the amplifier is flat to several hundred MHz, so the sweep runs to 10 GHz, past its
* roll-off.
noise v(out) vin dec 20 1k 10g
setplot noise2
let amp_uvrms = onoise_total * 1e6
echo "amp_uvrms = $&amp_uvrms"
* the amplifier's gain from B to OUT, as the compensation measures it, for the shaping of kT/C
ac lin 1 1meg 1meg
let amp_gain = real(v(out) / v(b))
echo "amp_gain = $&amp_gain"
rusage time
.endc
.end
